lysen-trip core loop gain, broken at the biasing op-amp output

vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 10

xcore vbe vr vg vc porn vdd 0 ptat_core
xbias binp vbe out 0 0 0 0 0 0 0 vdd 0 vg vc vdd 0 opamp $ trim code 1, within two steps of where the search leaves it at every corner without mismatch

* Middlebrook double injection at the op-amp output
vinj gate out dc 0 ac 0
iinj 0 gate dc 0 ac 0

* the switch after RDY: B biases through the swap, A compares
xswap vbe vr vg vptat ainp aout binp gate cmpo 0 vdd 0 vdd vdd 0 swap
xcompare ainp vbe aout 0 0 0 0 0 0 0 0 0 vg vc vdd 0 opamp
xdac vg vc th8 th7 th6 th5 th4 vdd 0 0 0 0 0 0 ith ifoot vdd 0 thdac
xladder ith ifoot th3 th2 th1 th0 vptat vdd 0 ladder
ccmpo cmpo 0 5f

* threshold code, set in the control block
vth8 th8 0 0
vth7 th7 0 0
vth6 th6 0 0
vth5 th5 0 0
vth4 th4 0 0
vth3 th3 0 0
vth2 th2 0 0
vth1 th1 0 0
vth0 th0 0 0

* estimated wire loads
cw_vg vg 0 120f
cw_vc vc 0 120f
cw_vbe vbe 0 60f
cw_vr vr 0 30f
cw_porn porn 0 20f
cw_binp binp 0 20f
cw_ainp ainp 0 20f
cw_out out 0 20f
cw_aout aout 0 20f
cw_vptat vptat 0 40f
cw_ith ith 0 30f
cw_ifoot ifoot 0 30f

* die temperature as a node, for the check of the operating point
btemp die 0 v=temper

.control
set num_threads=1
let high = @vsupply[dc]
set high = $&high

* TH 311 (about -10 C) puts the threshold 15 to 50 C above a cold die, where the comparator's input pair
* couples V_PTAT, which follows VG, most strongly onto VBE.
* Each analysis solves its own operating point, so each starts from a reset circuit, as the checked one
* does. Started from an earlier solution, the AC analyses fell back to a 10 us transient and could end
* at another state from the one checked here.
foreach code 128 311
  reset
  foreach bit 8 7 6 5 4 3 2 1 0
    let level = $high*(floor($code/2^$bit) % 2)
    alter vth$bit dc = $&level
  end
  echo "threshold code $code"
  op

  * the operating point must be the switch's: core started at its PTAT drop, VR held near VBE, POR_N high
  * In the switch the core drop is 54.4 mV at 27 C and PTAT, with either alarm state.
  let core_mv = 1000*(v(vr)-v(xcore.e8))
  let expected_mv = 54.4*(v(die) + 273.15)/300.15
  let vr_vbe_mv = 1000*(v(vr)-v(vbe))
  let porn = v(porn)
  let sense = v(xcore.sense)
  echo "core drop across r_bias (mV): $&core_mv against $&expected_mv, vr - vbe (mV): $&vr_vbe_mv, por_n (V): $&porn, start-up sense (V): $&sense"
  print core_mv expected_mv vr_vbe_mv porn
  if (abs(core_mv/expected_mv - 1) > 0.05) | (sense > 0.3)
    echo "error: the core is not at its operating point"
    quit 1
  end
  if abs(vr_vbe_mv) > 13
    echo "error: VR is not held at VBE within the trim range"
    quit 1
  end
  if porn < 0.5*v(vdd)
    echo "error: POR_N is low in the operating point"
    quit 1
  end

  * the transient fallback can stop before the loop has settled, with OUT still apart from VG across the
  * closed swap gate, which carries no current at a true operating point
  let out_vg_uv = 1e6*(v(out) - v(vg))
  echo "out - vg (uV): $&out_vg_uv"
  if abs(out_vg_uv) > 10
    echo "error: the operating point has not settled, OUT is not at VG"
    quit 1
  end
  set op_plot = $curplot

  * headroom of the sources on VG and VC, at threshold code 128
  if $code = 128
    let headroom = 10
    set tightest = none
    foreach device xcore.xm1 xcore.xm2 xcore.xmc xcore.xm1c xcore.xm2c xcore.xmcc xbias.xtail1 xbias.xtail2 xbias.xsrc xbias.xsrcc xbias.xrep1 xbias.xrep1c xbias.xrep3 xbias.xrep3c xcompare.xtail1 xcompare.xtail2 xcompare.xrep1 xcompare.xrep1c xcompare.xrep3 xcompare.xrep3c xdac.xbase1.xlower.xm5 xdac.xbase1.xcascode xdac.xhys20 xdac.xhys_cascode xdac.xshunt5_lower.xm5 xdac.xpt5_cascode
      let margin = abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
      if margin < headroom
        let headroom = margin
        set tightest = $device
      end
    end
    let source_headroom_mv = 1000*headroom
    echo "tightest source on VG or VC: $tightest"
    echo "source_headroom_mv = $&source_headroom_mv"
  end

  * voltage injection, then current injection
  foreach injection 1 2
    reset
    option keepopinfo
    foreach bit 8 7 6 5 4 3 2 1 0
      let level = $high*(floor($code/2^$bit) % 2)
      alter vth$bit dc = $&level
    end
    let voltage_mag = 2 - $injection
    let current_mag = $injection - 1
    alter @vinj[acmag] = $&voltage_mag
    alter @iinj[acmag] = $&current_mag
    ac dec 20 1 1g
    set ac_plot = $curplot

    * the AC analysis's own operating point, kept in the plot before it
    setplot previous
    foreach node vbe vr vg vc out vptat aout
      let moved_uv = 1e6*abs(v($node) - {$op_plot}.v($node))
      if moved_uv > 1
        echo "error: the AC analysis linearises around another operating point, $node moved by $&moved_uv uV"
        quit 1
      end
    end
    setplot $ac_plot
    if $injection = 1
      set voltage_plot = $ac_plot
    else
      set current_plot = $ac_plot
    end
  end

  * voltage and current ratios, then T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv = -{$voltage_plot}.v(out)/{$voltage_plot}.v(gate)
  let ti = {$current_plot}.vinj#branch/(1 - {$current_plot}.vinj#branch)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  let f = real({$current_plot}.frequency)
  let n = length(mag)

  let dc_gain = mag[0]
  echo "loop dc gain (dB): $&dc_gain"

  * unity crossing
  let k = 0
  let kc = -1
  while k < n - 1
    if (kc < 0) & (mag[k] >= 0) & (mag[k+1] < 0)
      let kc = k
    end
    let k = k + 1
  end
  if kc < 0
    echo "error: no unity-gain crossing"
    quit 1
  end
  let share = mag[kc]/(mag[kc] - mag[kc+1])
  let phase_c = phase[kc] + share*(phase[kc+1] - phase[kc])
  let fc = f[kc]*exp(share*ln(f[kc+1]/f[kc]))
  let pm = 180 + phase_c
  echo "unity crossing (Hz): $&fc"
  echo "phase_margin_deg = $&pm"

  * phase crossing of -180 degrees
  let k = 0
  let kp = -1
  while k < n - 1
    if (kp < 0) & (phase[k] > -180) & (phase[k+1] <= -180)
      let kp = k
    end
    let k = k + 1
  end
  if kp < 0
    let gmargin = -mag[n-1]
    let ftop = f[n-1]
    echo "phase never reaches -180 degrees, gain margin taken at $&ftop Hz"
    echo "gain_margin_db = $&gmargin"
  else
    let share = (phase[kp] + 180)/(phase[kp] - phase[kp+1])
    let gmargin = -(mag[kp] + share*(mag[kp+1] - mag[kp]))
    let fp = f[kp]*exp(share*ln(f[kp+1]/f[kp]))
    echo "phase crossing (Hz): $&fp"
    echo "gain_margin_db = $&gmargin"
  end
end
.endc
.end
