lysen-trip trip noise: comparator input noise at its threshold, from .noise, against the trip's sensitivity
.include ../tables/codes.spice

vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 10

* the switch after RDY: B biases the core through the swap, A compares V_PTAT with V_BE
xcore vbe vr vg vc porn vdd 0 ptat_core
xbias binp vbe bout 0 0 0 0 0 0 0 vdd 0 vg vc vdd 0 opamp
xswap vbe vr vg vptat ainp_swap aout binp bout cmpo 0 vdd 0 vdd vdd 0 swap
vprobe ainp_swap ainp dc 0 ac 0
xcompare ainp vbe aout 0 0 0 0 0 0 0 vdd 0 vg vc vdd 0 opamp
xcmp1 cmpo 0 0 vdd vdd cmpo_b sky130_fd_sc_hd__inv_1
xcmp2 cmpo_b 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_1

* the code whose trip lies nearest the corner's temperature, PT at mid-range, HOT low
bcode code 0 v=temper < -10 ? {code_m40} : (temper < 80 ? {code_27} : {code_125})
bth8 th8 0 v={vdd}*(floor((v(code)+0.1)/256) - 2*floor((v(code)+0.1)/512))
bth7 th7 0 v={vdd}*(floor((v(code)+0.1)/128) - 2*floor((v(code)+0.1)/256))
bth6 th6 0 v={vdd}*(floor((v(code)+0.1)/64) - 2*floor((v(code)+0.1)/128))
bth5 th5 0 v={vdd}*(floor((v(code)+0.1)/32) - 2*floor((v(code)+0.1)/64))
bth4 th4 0 v={vdd}*(floor((v(code)+0.1)/16) - 2*floor((v(code)+0.1)/32))
bth3 th3 0 v={vdd}*(floor((v(code)+0.1)/8) - 2*floor((v(code)+0.1)/16))
bth2 th2 0 v={vdd}*(floor((v(code)+0.1)/4) - 2*floor((v(code)+0.1)/8))
bth1 th1 0 v={vdd}*(floor((v(code)+0.1)/2) - 2*floor((v(code)+0.1)/4))
bth0 th0 0 v={vdd}*(floor(v(code)+0.1) - 2*floor((v(code)+0.1)/2))
xdac vg vc th8 th7 th6 th5 th4 vdd 0 0 0 0 0 0 ith ifoot vdd 0 thdac
xladder ith ifoot th3 th2 th1 th0 vptat_ladder vdd 0 ladder

* slow servo that holds the comparator at its threshold
* A follower would ring, as in the calibration testbench, so the servo is proportional with a gain of
* 0.1 and a 1 us pole. The input-referred noise does not depend on the loop, and the comparator's own gain
* is recovered from the closed loop below.
bservo_drive servo_drive 0 v=v(vptat_ladder) - 0.1*(v(aout) - {vdd/2})
rservo servo_drive servo 10k
cservo servo 0 100p
eservo vptat 0 servo 0 1

* estimated wire loads
cw_vg vg 0 120f
cw_vc vc 0 120f
cw_vbe vbe 0 60f
cw_vr vr 0 30f
cw_porn porn 0 20f
cw_binp binp 0 20f
cw_ainp ainp 0 20f
cw_aout aout 0 20f
cw_bout bout 0 20f
cw_vptat vptat 0 40f
cw_ith ith 0 30f
cw_ifoot ifoot 0 30f
cw_cmpo cmpo 0 30f

* die temperature as a node, for the sensitivity
btemp die 0 v=temper

.control
set num_threads=1
let supply = @vsupply[dc]

* sensitivity of the comparator input to temperature at the trip, from operating points 1 C apart
op
let temperature = v(die)
let input = v(vptat_ladder) - v(vbe)
let out_level = v(aout)
let core_mv = 1000*(v(vr) - v(xcore.e8))
echo "comparator input from the ladder (mV): $&input, out (V): $&out_level, core drop (mV): $&core_mv"
let expected_mv = 54.4*(temperature + 273.15)/300.15
if abs(core_mv/expected_mv - 1) > 0.05
  echo "error: the core is not at its operating point"
  quit 1
end
if abs(out_level - supply/2) > 0.3
  echo "error: the code is too far from the corner's temperature for the servo to hold the threshold"
  quit 1
end
set first_input = "$&input"
set first_temperature = "$&temperature"
let warmer = temperature + 1
option temp=$&warmer
op
if abs(v(die) - $first_temperature - 1) > 1e-6
  echo "error: the second operating point did not run 1 C warmer"
  quit 1
end
let sensitivity_mv_per_c = 1000*((v(vptat_ladder) - v(vbe)) - $first_input)
set sensitivity = "$&sensitivity_mv_per_c"
option temp=$first_temperature

* input-referred noise and the comparator's own gain on one frequency grid
* Plots are numbered across the run, so the spectrum's plot is taken by name.
noise v(aout) vprobe dec 20 1 100meg
setplot previous
set spectrum = $curplot
alter @vprobe[acmag] = 1
ac dec 20 1 100meg
let inoise = {$spectrum}.inoise_spectrum
let f = real(frequency)
* vprobe subtracts from the comparator's input, so the closed loop is -V(aout)
let closed = -v(aout)
let pole = 1/(1 + j(2*pi*f*10k*100p))
let open = closed/(1 - 0.1*pole*closed)
let n = length(f)
if length(inoise) ne n
  echo "error: the noise and AC sweeps have different grids"
  quit 1
end

* the input noise weighted by the comparator's own response, normalised to its gain at 1 Hz
let weight = mag(open)/mag(open[0])
let density = inoise*inoise*weight*weight
let total = 0
let k = 0
while k < n - 1
  let total = total + 0.5*(density[k] + density[k+1])*(f[k+1] - f[k])
  let k = k + 1
end
let gain_db = db(open[0])
let k = 0
let corner = -1
while k < n - 1
  if (corner < 0) & (weight[k+1] < 0.7071)
    let corner = k + 1
  end
  let k = k + 1
end
if corner < 0
  echo "error: the comparator's gain does not fall by 3 dB within the sweep"
  quit 1
end
let band_hz = f[corner]
let noise_uv_rms = 1e6*sqrt(total)
let trip_noise_c_rms = 1e-3*noise_uv_rms/abs($sensitivity)
echo "comparator_gain_db = $&gain_db"
echo "comparator_band_hz = $&band_hz"
echo "input_noise_uv_rms = $&noise_uv_rms"
echo "sensitivity_mv_per_c = $sensitivity"
echo "trip_noise_c_rms = $&trip_noise_c_rms"
.endc
.end
