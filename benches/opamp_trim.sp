opamp trim and decision testbench

* bench ptat bias into one core branch, ten DAC units under their cascodes
bptat biasgate 0 i=1u*(temper+273.15)/300.15
xbias1 bias1 VG supply supply sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xbias2 bias2 VG bias1 supply sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xbias3 bias3 VG bias2 supply sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xbias4 bias4 VG bias3 supply sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xbias5 bias5 VG bias4 supply sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xbias6 bias6 VG bias5 supply sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xbias7 bias7 VG bias6 supply sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xbias8 bias8 VG bias7 supply sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xbias9 bias9 VG bias8 supply sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xbias10 biassource VG bias9 supply sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xbiasc biasgate VC biassource supply sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rbias biasgate VG 1
* VC as the core makes it, from a quarter of the unit current through two nfet mirrors
bcopy supply copy i=0.25u*(temper+273.15)/300.15
xcopy copy copy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink1 VC copy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 VC copy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode1 cascode_mid VC supply supply sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode2 VC VC cascode_mid supply sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

vsupply supply 0 {vdd}
vopamp opampsupply 0 {vdd}

* v_be-like level on INN, the kit pnp at 1 uA fitted at -40, 27 and 125 C
* A stiff source is used because a current-fed pnp let the servo settle on a false negative-input solution.
bemitter emitter 0 v=0.680 - 1.9072m*(temper - 27) - 0.843u*(temper - 27)*(temper - 27)
rinn emitter INN 10k

* INP follows INN with the servo, the trip level and the step in series
ebuffer follow 0 emitter 0 1
vhalf half 0 {vdd/2}
eservo servo follow half OUT 0.1
vtrip level servo dc 0
vstep drive level dc 0 pwl(0 12.8m 1n -0.03m)
rinp drive INP 1k

* trim code from one swept level, signed code = (1 - 2 TRIM7) magnitude
vcode code 0 dc 0
vsign sign 0 dc 0
btrim7 code7 0 v={vdd}*max(v(code) < -0.5 ? 1 : 0, v(sign) > 0.5 ? 1 : 0)
btrim6 code6 0 v={vdd}*(floor((abs(v(code))+0.1)/64) - 2*floor((abs(v(code))+0.1)/128))
btrim5 code5 0 v={vdd}*(floor((abs(v(code))+0.1)/32) - 2*floor((abs(v(code))+0.1)/64))
btrim4 code4 0 v={vdd}*(floor((abs(v(code))+0.1)/16) - 2*floor((abs(v(code))+0.1)/32))
btrim3 code3 0 v={vdd}*(floor((abs(v(code))+0.1)/8) - 2*floor((abs(v(code))+0.1)/16))
btrim2 code2 0 v={vdd}*(floor((abs(v(code))+0.1)/4) - 2*floor((abs(v(code))+0.1)/8))
btrim1 code1 0 v={vdd}*(floor((abs(v(code))+0.1)/2) - 2*floor((abs(v(code))+0.1)/4))
btrim0 code0 0 v={vdd}*(floor(abs(v(code))+0.1) - 2*floor((abs(v(code))+0.1)/2))
vcmpm search 0 {vdd}
rtrim7 code7 TRIM7 1k
rtrim6 code6 TRIM6 1k
rtrim5 code5 TRIM5 1k
rtrim4 code4 TRIM4 1k
rtrim3 code3 TRIM3 1k
rtrim2 code2 TRIM2 1k
rtrim1 code1 TRIM1 1k
rtrim0 code0 TRIM0 1k
rcmpm search CMPM 1k

xopamp INP INN OUT TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMPM VG VC opampsupply 0 opamp

* next stage and wiring
xnext OUT 0 0 supply supply next sky130_fd_sc_hd__inv_1
cout OUT 0 20f
cinp INP 0 20f

* the servo loop has a second, railed solution
.nodeset v(INN)=0.65 v(INP)=0.65 v(OUT)=0.9

.control
set num_threads=1
let supply = @vsupply[dc]
let half_level = supply/2
save INP INN OUT VG emitter vopamp#branch

* figures stay in the constants plot, because every analysis opens a plot of its own
let offset = vector(255)*0
let measured = vector(255)*0
let current = 0
let vg_level = 0
let target = 0
let falling = -1
let rising = -1
let before_fall = 0
let after_fall = 0
let before_rise = 0
let after_rise = 0

* A DC sweep across the codes fell back to gmin stepping at about one point in four, so each code
* is an operating point of its own with the servo closed, and only the codes that a figure reads are solved.
foreach signed 0 127 -127
  alter vcode dc = $signed
  op
  let const.offset[127 + $signed] = -(v(INP) - v(INN))*1000
  let const.measured[127 + $signed] = 1
  if $signed = 0
    let const.current = -i(vopamp)*1e6
    let const.vg_level = v(VG)
  end
  setplot const
  destroy all
end
let untrimmed = offset[127]
let mean_step = (offset[254] - offset[0])/254
let step = abs(mean_step)

* every code below 3.2 mV, then both sides of the carries at 3.2 and 6.4 mV
let reach = 1
while reach*step < 3.2 and reach < 128
  foreach side 1 -1
    let target = $side*reach
    alter vcode dc = $&target
    op
    let const.offset[127 + const.target] = -(v(INP) - v(INN))*1000
    let const.measured[127 + const.target] = 1
    setplot const
    destroy all
  end
  let reach = reach + 1
end
foreach signed 31 32 63 64 -31 -32 -63 -64
  if measured[127 + $signed] = 0
    alter vcode dc = $signed
    op
    let const.offset[127 + $signed] = -(v(INP) - v(INN))*1000
    let const.measured[127 + $signed] = 1
    setplot const
    destroy all
  end
end
if maximum(abs(offset)) > 50
  echo "error: servo left its operating point"
  quit 1
end

* worst step error between codes below 3.2 mV
let worst_near = 0
let index = 0
while index < 254
  if abs(index - 127)*step < 3.2
    if abs(index - 126)*step < 3.2
      if measured[index] = 0 or measured[index + 1] = 0
        echo "error: code $&index or the next was not measured"
        quit 1
      end
      let error = (offset[index + 1] - offset[index])/mean_step - 1
      if abs(error) > abs(worst_near)
        let worst_near = error
      end
    end
  end
  let index = index + 1
end

* signed step error into each power of two, in rising code order on both sides
* Half 1 of each unit moves on the positive side and half 2 on the negative side.
foreach power 1 2 4 8 16 32 64
  let upper_error = (offset[127 + $power] - offset[126 + $power])/mean_step - 1
  let lower_error = (offset[128 - $power] - offset[127 - $power])/mean_step - 1
  echo "carry_p{$power}_lsb = $&upper_error"
  echo "carry_m{$power}_lsb = $&lower_error"
end
set untrimmed = "$&untrimmed"
set mean_step = "$&mean_step"
set worst_near = "$&worst_near"
set opamp_current = "$&current"
set vg_level = "$&vg_level"
let trip = -untrimmed/1000

* decision after the opposite full-scale state, code zero, servo open
* Each transient starts from the settled full-scale operating point and steps at t = 0.
alter vcode dc = 0
alter eservo gain = 0
alter vtrip dc = $&trip
alter vstep dc = 12.8m
alter @vstep[pwl] = [ 0 12.8m 1n -0.03m ]
tran 20n 20u 0 50n
let falling = -1
let before_fall = 0
let after_fall = supply
meas tran before_fall find v(OUT) at=0
meas tran after_fall find v(OUT) at=19.9u
meas tran falling when v(OUT)=$&half_level fall=last from=0 to=20u
let const.falling = falling
let const.before_fall = before_fall
let const.after_fall = after_fall
setplot const
destroy all
alter vstep dc = -12.8m
alter @vstep[pwl] = [ 0 -12.8m 1n 0.03m ]
tran 20n 20u 0 50n
let rising = -1
let before_rise = supply
let after_rise = 0
meas tran before_rise find v(OUT) at=0
meas tran after_rise find v(OUT) at=19.9u
meas tran rising when v(OUT)=$&half_level rise=last from=0 to=20u
let const.rising = rising
let const.before_rise = before_rise
let const.after_rise = after_rise
setplot const
destroy all
alter vstep dc = 0
alter @vstep[pwl] = [ 0 0 1n 0 ]

echo "untrimmed_offset_mv = $untrimmed"
echo "step_lsb_mv = $mean_step"
echo "step_error_lsb = $worst_near"
echo "opamp_current_ua = $opamp_current"

if falling < 0 or rising < 0
  echo "error: no output crossing after a small input"
  quit 1
end
let fall_delay = falling*1e6
let rise_delay = rising*1e6
let decision = fall_delay
if rise_delay > decision
  let decision = rise_delay
end
let decision_ok = 1
if before_fall < 0.9*supply or before_rise > 0.1*supply or after_fall > half_level or after_rise < half_level
  let decision_ok = 0
end
if decision > 8
  let decision_ok = 0
end
echo "decision_us = $&decision"
echo "decision_ok = $&decision_ok"

* search from an offset of +0.9 and -0.9 step at code zero, then the residual with CMPM low
* Each decision is an operating point with the servo open, read from the polarity of OUT.
* Loop state is kept in variables because every analysis opens a new plot.
set step = "$&step"
foreach fraction 0.9 -0.9
  alter eservo gain = 0
  alter vhalf dc = $&half_level
  alter vcmpm dc = $&supply
  let applied = ($fraction*$step - $untrimmed)/1000
  set applied = "$&applied"
  alter vtrip dc = $applied
  alter vsign dc = 0
  alter vcode dc = 0
  op
  let high = v(OUT) gt half_level
  set sign_bit = "$&high"
  alter vsign dc = $sign_bit
  set magnitude = 0
  foreach weight 64 32 16 8 4 2 1
    let trial = $magnitude + $weight
    set candidate = "$&trial"
    let signed_code = trial*(1 - 2*$sign_bit)
    alter vcode dc = $&signed_code
    op
    let now_high = v(OUT) gt half_level
    if now_high = $sign_bit
      set magnitude = $candidate
    end
  end
  let signed_code = $magnitude*(1 - 2*$sign_bit)
  alter vcode dc = $&signed_code

  * biasing state, OUT held at the VG level as in the core loop
  alter vcmpm dc = 0
  alter vhalf dc = $vg_level
  alter eservo gain = 0.1
  op
  let residual = (-(v(INP) - v(INN)) + $applied)*1000/$step
  if abs(v(OUT) - $vg_level) > 0.05
    echo "error: servo did not hold OUT at the VG level"
    quit 1
  end
  echo "search from $fraction step: sign $sign_bit, magnitude $magnitude"
  echo "centred_residual_lsb = $&residual"
end

* codes held across temperature
* The inputs are shorted and each code is searched at its own temperature, then read with CMPM low and OUT
* at that temperature's VG level at every temperature. Each temperature is set with option temp before an
* analysis of its own, because a running analysis keeps the temperature that it started at.
setplot const
destroy all
let untrimmed_at = vector(3)*0
let step_at = vector(3)*0
let vg_at = vector(3)*0
let sign_at = vector(3)*0
let code_at = vector(3)*0
let held_offset = vector(9)*0
let slot = 0
alter vtrip dc = 0
alter vstep dc = 0
foreach temperature -40 27 125
  option temp=$temperature
  alter eservo gain = 0.1
  alter vhalf dc = $&half_level
  alter vcmpm dc = $&supply
  alter vsign dc = 0
  alter vcode dc = 0
  op
  let rise = $temperature - 27
  let expected = 0.680 - 1.9072e-3*rise - 0.843e-6*rise*rise
  if abs(v(emitter) - expected) > 1e-6
    echo "error: the operating point did not run at $temperature C"
    quit 1
  end
  let const.untrimmed_at[const.slot] = -(v(INP) - v(INN))*1000
  let const.vg_at[const.slot] = v(VG)
  setplot const
  destroy all
  foreach signed 127 -127
    alter vcode dc = $signed
    op
    let const.step_at[const.slot] = const.step_at[const.slot] + $signed*(-(v(INP) - v(INN))*1000)/(127*254)
    setplot const
    destroy all
  end
  alter vcode dc = 0

  alter eservo gain = 0
  op
  let high = v(OUT) gt half_level
  set sign_bit = "$&high"
  setplot const
  destroy all
  alter vsign dc = $sign_bit
  set magnitude = 0
  foreach weight 64 32 16 8 4 2 1
    let trial = $magnitude + $weight
    set candidate = "$&trial"
    let signed_code = trial*(1 - 2*$sign_bit)
    alter vcode dc = $&signed_code
    op
    let now_high = v(OUT) gt half_level
    if now_high = $sign_bit
      set magnitude = $candidate
    end
    setplot const
    destroy all
  end
  let const.sign_at[const.slot] = $sign_bit
  let const.code_at[const.slot] = $magnitude*(1 - 2*$sign_bit)
  let slot = slot + 1
end

* each held code at every temperature, biasing state
alter vcmpm dc = 0
alter eservo gain = 0.1
let slot = 0
foreach temperature -40 27 125
  option temp=$temperature
  let level = vg_at[slot]
  alter vhalf dc = $&level
  foreach held 0 1 2
    let held_sign = sign_at[$held]
    let held_code = code_at[$held]
    alter vsign dc = $&held_sign
    alter vcode dc = $&held_code
    op
    if abs(v(OUT) - level) > 0.05
      echo "error: servo did not hold OUT at the VG level at $temperature C"
      quit 1
    end
    let const.held_offset[3*$held + const.slot] = -(v(INP) - v(INN))*1000
    setplot const
    destroy all
  end
  let slot = slot + 1
end
if maximum(abs(held_offset)) > 50 or maximum(abs(untrimmed_at)) > 50 or minimum(abs(step_at)) < 0.01
  echo "error: servo left its operating point"
  quit 1
end

* signed residual of each held code away from its own temperature
let celsius = vector(3)
let celsius[0] = -40
let celsius[1] = 27
let celsius[2] = 125
let worst_drift = 0
foreach held 0 1 2
  let code = code_at[$held]
  let first = held_offset[3*$held]
  let second = held_offset[3*$held + 1]
  let third = held_offset[3*$held + 2]
  let searched = celsius[$held]
  echo "code $&code from $&searched C: $&first, $&second and $&third mV at -40, 27 and 125 C"
  foreach read 0 1 2
    if $read ne $held
      let drift = held_offset[3*$held + $read]
      echo "offset_drift_mv = $&drift"
      if abs(drift) > abs(worst_drift)
        let worst_drift = drift
      end
    end
  end
end
echo "offset_drift_worst_mv = $&worst_drift"

* threshold part as the intercept of a line through the untrimmed offset against the trim step
* The step is a width ratio, so it scales with I/gm exactly as the part of the offset that a held code
* follows. It grows only about 1.3 times from -40 to 125 C against 1.7 for n kT/q, so a line in absolute
* temperature would misplace the intercept.
let centre = mean(step_at)
let slope = mean((step_at - centre)*(untrimmed_at - mean(untrimmed_at)))/mean((step_at - centre)*(step_at - centre))
let threshold = mean(untrimmed_at) - slope*centre
let first = untrimmed_at[0]
let second = untrimmed_at[1]
let third = untrimmed_at[2]
echo "untrimmed: $&first, $&second and $&third mV at -40, 27 and 125 C"
let first = step_at[0]
let second = step_at[1]
let third = step_at[2]
echo "step: $&first, $&second and $&third mV at -40, 27 and 125 C"
echo "threshold_offset_mv = $&threshold"
quit 0
.endc
.end
