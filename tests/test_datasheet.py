import shutil
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = CASE / "config.toml"


def case_run(folder=CASE / "run", sim=False):
    _, checks, verdict = datasheet.read_report(folder, "case") if not sim else (None, {}, "")
    run = datasheet.Run("case", folder, CONFIG, sim, "abc1234", "2026-12-24", verdict)
    run.rows = datasheet.load_rows(folder, CONFIG, checks, sim)
    return run


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def test_known_row_line():
    text = datasheet.rows_table(case_run())
    assert ("   * - trip_125\n     - at least -2, at most 2 C\n     - -0.7218\n     - -0.6317\n     - -1.232\n"
            "     - schematic\n     - met on the schematic\n") in text


def test_three_sigma_bounds_and_samples():
    rows = case_run().rows
    assert datasheet.results_table.spread_text(rows["untrimmed_offset"].spread["ss_cold"]) == "-3.225 to 3.337"
    assert rows["residual_offset_mismatch"].spread["tt"] == [0.1, -0.29334]
    assert rows["residual_offset_mismatch"].spread["ff_hot"] == []


def test_unmeasured_row_keeps_the_runs_reason():
    row = case_run().rows["trip_error_model"]
    assert not row.measured
    assert row.source == "model"
    assert datasheet.not_measured(row) == "not measured (the error model is not built yet)"
    row.status = "not measured (stretch)"
    assert datasheet.not_measured(row) == "not measured (the error model is not built yet), stretch row"


def test_row_missing_from_the_table_fails(tmp_path):
    folder = copy_run(tmp_path)
    table = folder / "spec" / "table.md"
    table.write_text("".join(line + "\n" for line in table.read_text().splitlines() if "125 C code" not in line))
    with pytest.raises(datasheet.SheetError, match="no line for the row trip_125"):
        case_run(folder)
    run = case_run(folder, sim=True)
    assert run.rows["trip_125"].status == "not run"
    assert ("   * - trip_125\n     -  \n     -  \n     -  \n     -  \n     - schematic\n"
            "     - not run (its bench was not run in these runs)\n") in datasheet.rows_table(run)


@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_table_fails(tmp_path, name):
    folder = copy_run(tmp_path)
    (folder / "spec" / name).unlink()
    with pytest.raises(datasheet.SheetError, match="missing from the run"):
        case_run(folder)


def test_missing_report_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(datasheet.SheetError, match="no report"):
        case_run(folder)


def test_report_of_another_configuration_fails():
    with pytest.raises(datasheet.SheetError, match="not of lysen_trip"):
        datasheet.read_report(CASE / "run", "lysen_trip")


@pytest.mark.parametrize("garble", [
    ("| C | ff_hot |", "| C |"),
    ("trip error at the 125 C code |", "trip error at the 125 C code, garbled |"),
])
def test_garbled_table_fails(tmp_path, garble):
    folder = copy_run(tmp_path)
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text().replace(*garble, 1))
    with pytest.raises(datasheet.SheetError):
        case_run(folder)


@pytest.mark.parametrize("garble", [("-0.6317", "-0,6317"), ("ss_cold,", "slow,"), ("netlist", "netlists")])
def test_garbled_values_fail(tmp_path, garble):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace(*garble, 1))
    with pytest.raises(datasheet.SheetError):
        case_run(folder)


def test_values_of_an_unmeasured_row_fail(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "trip_error_model,tt,0.7,C,configured\n")
    with pytest.raises(datasheet.SheetError, match="not measured in table.md and has values"):
        case_run(folder)


def test_trip_error_bounds():
    table = datasheet.read_trip_error(CASE / "run" / "spec" / "model" / "tt" / "trip_error.csv")
    inside = datasheet.error_bounds(table, 0.0, 125.0)
    assert inside["before"] == pytest.approx((-9.0, 8.0))
    assert inside["after"] == pytest.approx((-0.66, 0.76))
    below = datasheet.error_bounds(table, -numpy.inf, 0.0)
    assert below["before"] == pytest.approx((-10.5, 9.5))
    assert below["after"] == pytest.approx((-1.0, 1.1))


def test_parts_take_the_first_five():
    folder = CASE / "run" / "spec" / "model" / "tt"
    table = datasheet.read_trip_error(folder / "trip_error.csv")
    parts = datasheet.read_parts(folder / "parts.csv", table["code"])
    assert list(parts) == ["part 1", "part 2", "part 3", "part 4", "part 5"]
    assert parts["part 2"][0] == pytest.approx(-0.08)


@pytest.mark.parametrize("garble", [("before_high_c", "before_top_c"), ("\n3,", "\n3,x"), (",-7.5,", ",inf,"),
                                    ("\n3,75,", "\n3,nan,")])
def test_garbled_trip_error_fails(tmp_path, garble):
    path = tmp_path / "trip_error.csv"
    text = (CASE / "run" / "spec" / "model" / "tt" / "trip_error.csv").read_text()
    assert garble[0] in text
    path.write_text(text.replace(*garble, 1))
    with pytest.raises(datasheet.SheetError):
        datasheet.read_trip_error(path)


def test_bound_outside_the_model_grid(tmp_path):
    path = tmp_path / "trip_error.csv"
    text = (CASE / "run" / "spec" / "model" / "tt" / "trip_error.csv").read_text()
    path.write_text(text.replace(",-7.5,", ",nan,", 1))
    table = datasheet.read_trip_error(path)
    assert datasheet.error_bounds(table, -40.0, 0.0)["before"] == (-10.0, 9.0)
    with pytest.raises(datasheet.SheetError, match="bound from 0 to 125 C is nan"):
        datasheet.error_bounds(table, 0.0, 125.0)


def test_parts_on_other_codes_fail(tmp_path):
    path = tmp_path / "parts.csv"
    path.write_text("code,part_1_c\n0,0.1\n1,0.2\n")
    with pytest.raises(datasheet.SheetError, match="codes"):
        datasheet.read_parts(path, numpy.arange(10.0))
    path.write_text("code,table_c,part1\n0,135,0.1\n")
    with pytest.raises(datasheet.SheetError, match="no column part_1_c"):
        datasheet.read_parts(path, numpy.arange(1.0))


def test_printed_figures():
    figures = datasheet.printed(CASE / "run" / "spec" / "model" / "tt")
    assert figures["trip_error_c"] == [-0.69, 0.71]
    assert datasheet.printed(CASE / "run" / "spec" / "noise" / "tt")["trip_noise_c_rms"] == [0.012]
    assert "bias_input" not in figures
    with pytest.raises(datasheet.SheetError, match="printed no trip_error_27_c"):
        datasheet.printed_one(figures, "trip_error_27_c", Path("model"))
    with pytest.raises(datasheet.SheetError, match="no run log"):
        datasheet.printed(CASE / "run")


def test_trials_keep_the_code_and_supply(tmp_path):
    path = tmp_path / "trials.csv"
    path.write_text("code,pt,vdd,seat,temperature_c,length_us,hot,toggled,reading_mv,drift_uv,cpu_s\n"
                    "400,35,1.8,1,125.0,60,0,0,-0.05,1.0,20.0\n"
                    "400,35,1.8,0,122.0,60,0,0,-9.1,1.0,20.0\n"
                    "400,35,1.8,0,126.5,20,1,1,4.8,30.0,8.0\n"
                    "400,35,1.7,0,122.0,60,0,0,-9.0,1.0,20.0\n")
    trials = datasheet.read_trials(path, 400, 1.8)
    assert list(trials["temperature_c"]) == [122.0, 126.5]
    assert list(trials["hot"]) == [0, 1]
    with pytest.raises(datasheet.SheetError, match="no trial at code 401"):
        datasheet.read_trials(path, 401, 1.8)


def test_signed_trim_code():
    assert list(datasheet.signed(numpy.array([0, 5, 128, 133, 255]))) == [0, 5, 0, -5, -127]


def test_model_quotes(tmp_path):
    run = case_run()
    run.sim = True
    run.rows["trip_error_model"].status = "met"
    sheet = datasheet.Sheet(run, run)
    sheet.model_section()
    assert sheet.quotes[0].endswith("With a power-up at any temperature from -40 to 125 C it lies from -0.69 to "
                                    "0.71 C for codes 0 to 125 C and -1.02 to 1.04 C below at tt (trip_error_c "
                                    "and trip_error_cold_c).")
    assert "no separate figure for a power-up at 27 C" in sheet.quotes[0]
    assert sheet.quotes[1].endswith("-9.00 to 8.00 C for codes 0 to 125 C and -10.00 to 9.00 C from -40 to 0 C at tt.")
    assert "trip_error" in sheet.plots


def test_noise_quote(tmp_path):
    run = case_run()
    sheet = datasheet.Sheet(run, run)
    folder = tmp_path / "noise"
    for corner, value in (("tt", 0.012), ("ss_cold", 0.03), ("ff_hot", 0.02)):
        (folder / "spec" / "noise" / corner).mkdir(parents=True)
        (folder / "spec" / "noise" / corner / "run.log").write_text(f"trip_noise_c_rms = {value}\n")
    sheet.noise_section(folder, "abc1234")
    assert sheet.quotes[0].startswith("Trip noise at the code nearest each corner's temperature: 0.012, 0.03 and "
                                      "0.02 C rms at tt, ss_cold and ff_hot (noise bench, signoff sim runs at commit "
                                      "abc1234")
    assert "estimate from .noise" in sheet.quotes[0]
    (folder / "spec" / "noise" / "ss_cold" / "run.log").unlink()
    with pytest.raises(datasheet.SheetError, match="no run log"):
        datasheet.Sheet(run, run).noise_section(folder, "abc1234")
    (folder / "spec" / "noise" / "ss_cold").rmdir()
    with pytest.raises(datasheet.SheetError, match="no run of the noise bench at ss_cold"):
        datasheet.Sheet(run, run).noise_section(folder, "abc1234")


def test_model_quotes_both_power_ups(tmp_path):
    folder = copy_run(tmp_path)
    log = folder / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text() + "budget_125_powerup_27_c = 3.41\nbudget_125_powerup_m40_c = 4.27\n")
    run = case_run(folder)
    run.sim = True
    run.rows["trip_error_model"].status = "met"
    sheet = datasheet.Sheet(run, run)
    sheet.model_section()
    assert "3.41 C after a power-up at 27 C and 4.27 C after one at -40 C at tt" in sheet.quotes[0]


def test_model_without_its_files_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "spec" / "model" / "tt" / "parts.csv").unlink()
    run = case_run(folder)
    run.sim = True
    run.rows["trip_error_model"].status = "met"
    with pytest.raises(datasheet.SheetError, match="parts.csv: missing from the run"):
        datasheet.Sheet(run, run).model_section()


def test_benches_of_a_sim_run():
    assert datasheet.ran_benches(case_run()) == "model at tt, noise at tt"


def test_commit_is_checked_against_the_inputs():
    path = "signoff/opamp.toml"
    digest = datasheet.hashlib.sha256(datasheet.git("show", f"HEAD:{path}")).hexdigest()
    datasheet.check_commit({"inputs": {path: digest, "build/layout/opamp.gds": "0" * 64}}, "HEAD")
    with pytest.raises(datasheet.SheetError, match="differs from commit HEAD"):
        datasheet.check_commit({"inputs": {path: "0" * 64}}, "HEAD")
    with pytest.raises(datasheet.SheetError, match="no input of the run is a file of commit HEAD"):
        datasheet.check_commit({"inputs": {"build/layout/opamp.gds": "0" * 64}}, "HEAD")
    with pytest.raises(datasheet.SheetError, match="lists no inputs"):
        datasheet.check_commit({}, "HEAD")
