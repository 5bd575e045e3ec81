# Test inputs

Every file here except this one is written by `python3 tests/cases/make_cases.py`. The `.dat` tables follow
the layout that ngspice's wrdata gives with wr_singlescale and wr_vecnames, so they carry no comment line.
