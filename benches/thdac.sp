lysen-trip threshold DAC and ladder: unit currents, off-leakage, taps and trim step

* Source stepping finds the operating point about ten times faster than gmin stepping here.
.option gminsteps=0

* supplies, the reference on its own source so that idd is the DAC alone
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 10
vref_supply vdd_ref 0 {vdd}

* PTAT bias as the core presents it, from an ideal PTAT current into one core branch, with the core's
* own cascode bias
bvg vg 0 i=1u*(temper+273.15)/300.15
xref_source1 ref1 vg vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref_source2 ref2 vg ref1 vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref_source3 ref3 vg ref2 vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref_source4 ref4 vg ref3 vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref_source5 ref5 vg ref4 vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref_source6 ref6 vg ref5 vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref_source7 ref7 vg ref6 vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref_source8 ref8 vg ref7 vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref_source9 ref9 vg ref8 vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref_source10 ref_drain vg ref9 vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref_cascode vg vc ref_drain vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref_copy copy_source vg vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_copy_cascode copy vc copy_source vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_copy_mirror copy copy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_bias1 vc copy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_bias2 vc copy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_diode1 diode_mid vc vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_diode2 vc vc diode_mid vdd_ref sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvg vg 0 120f
cvc vc 0 120f
btemp die 0 v=temper

* DAC and ladder, with an ammeter on the threshold current
xdac vg vc th8 th7 th6 th5 th4 pt5 pt4 pt3 pt2 pt1 pt0 hys ith_dac ifoot vdd 0 thdac
vith ith_dac ith 0
xladder ith ifoot th3 th2 th1 th0 vptat vdd 0 ladder
cith ith 0 30f
cifoot ifoot 0 30f
cvptat vptat 0 40f

* codes through the source resistance
vth8 th8_s 0 0
rth8 th8_s th8 1k
vth7 th7_s 0 0
rth7 th7_s th7 1k
vth6 th6_s 0 0
rth6 th6_s th6 1k
vth5 th5_s 0 0
rth5 th5_s th5 1k
vth4 th4_s 0 0
rth4 th4_s th4 1k
vth3 th3_s 0 0
rth3 th3_s th3 1k
vth2 th2_s 0 0
rth2 th2_s th2 1k
vth1 th1_s 0 0
rth1 th1_s th1 1k
vth0 th0_s 0 0
rth0 th0_s th0 1k
vhys hys_s 0 0
rhys hys_s hys 1k
vpt5 pt5_s 0 0
rpt5 pt5_s pt5 1k
vpt4 pt4_s 0 0
rpt4 pt4_s pt4 1k
vpt3 pt3_s 0 0
rpt3 pt3_s pt3 1k
vpt2 pt2_s 0 0
rpt2 pt2_s pt2 1k
vpt1 pt1_s 0 0
rpt1 pt1_s pt1 1k
vpt0 pt0_s 0 0
rpt0 pt0_s pt0 1k

.control
set num_threads=1
* every unit dumped
op
set high = $&v(vdd_s)
let ith = i(vith)
set ith_min = $&ith
set vptat_min = $&v(vptat)

* The off switches leak mostly through their drain junctions, which the channel current id leaves out,
* so the junction and GIDL terms are added for each drain on ITH or IFOOT.
let leakage = @m.xdac.xith_th8.msky130_fd_pr__pfet_01v8[id] - @m.xdac.xith_th8.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xith_th8.msky130_fd_pr__pfet_01v8[igidl]
let leakage = leakage + @m.xdac.xith_th7.msky130_fd_pr__pfet_01v8[id] - @m.xdac.xith_th7.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xith_th7.msky130_fd_pr__pfet_01v8[igidl]
let leakage = leakage + @m.xdac.xith_th6.msky130_fd_pr__pfet_01v8[id] - @m.xdac.xith_th6.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xith_th6.msky130_fd_pr__pfet_01v8[igidl]
let leakage = leakage + @m.xdac.xith_th5.msky130_fd_pr__pfet_01v8[id] - @m.xdac.xith_th5.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xith_th5.msky130_fd_pr__pfet_01v8[igidl]
let leakage = leakage + @m.xdac.xith_th4.msky130_fd_pr__pfet_01v8[id] - @m.xdac.xith_th4.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xith_th4.msky130_fd_pr__pfet_01v8[igidl]
let leakage = leakage + @m.xdac.xith_hys.msky130_fd_pr__pfet_01v8[id] - @m.xdac.xith_hys.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xith_hys.msky130_fd_pr__pfet_01v8[igidl]
let leakage = leakage + @m.xdac.xifoot_pt5.msky130_fd_pr__pfet_01v8[id] - @m.xdac.xifoot_pt5.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xifoot_pt5.msky130_fd_pr__pfet_01v8[igidl]
let leakage = leakage + @m.xdac.xifoot_pt4.msky130_fd_pr__pfet_01v8[id] - @m.xdac.xifoot_pt4.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xifoot_pt4.msky130_fd_pr__pfet_01v8[igidl]
let leakage = leakage + @m.xdac.xifoot_pt3.msky130_fd_pr__pfet_01v8[id] - @m.xdac.xifoot_pt3.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xifoot_pt3.msky130_fd_pr__pfet_01v8[igidl]
let leakage = leakage + @m.xdac.xifoot_pt2.msky130_fd_pr__pfet_01v8[id] - @m.xdac.xifoot_pt2.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xifoot_pt2.msky130_fd_pr__pfet_01v8[igidl]
let leakage = leakage + @m.xdac.xifoot_pt1.msky130_fd_pr__pfet_01v8[id] - @m.xdac.xifoot_pt1.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xifoot_pt1.msky130_fd_pr__pfet_01v8[igidl]
let leakage = leakage + @m.xdac.xifoot_pt0.msky130_fd_pr__pfet_01v8[id] - @m.xdac.xifoot_pt0.msky130_fd_pr__pfet_01v8[ibd] + @m.xdac.xifoot_pt0.msky130_fd_pr__pfet_01v8[igidl]
let leakage_pct = 100*leakage/ith
set leakage_pct = $&leakage_pct

* base DAC current against the core unit, whose PTAT current bvg forces, from 27 C to 125 C and to -40 C
set corner_temp = $&v(die)
foreach temperature 27 125 -40
  option temp=$temperature
  op
  let ratio = i(vith)/(1e-6*(v(die) + 273.15)/300.15)
  set ratio_$temperature = $&ratio
end
option temp=$corner_temp
op
let ratio_drift_hot = 100*($ratio_125/$ratio_27 - 1)
let ratio_drift_cold = 100*($ratio_-40/$ratio_27 - 1)
set ratio_drift_hot = $&ratio_drift_hot
set ratio_drift_cold = $&ratio_drift_cold

* trim step at PT 32 to 33
alter vpt5 dc = $high
op
set vptat_pt32 = $&v(vptat)
alter vpt0 dc = $high
op
let pt_step_mv = 1000*(v(vptat) - $vptat_pt32)
set pt_step_mv = $&pt_step_mv
alter vpt5 dc = 0
alter vpt0 dc = 0

* largest current code, ladder tap 0
foreach source vth8 vth7 vth6 vth5 vth4
  alter $source dc = $high
end
op
let ith = i(vith)
set ith_max = $&ith


* TH 256, then 511 with the hysteresis unit and every trim bit on
foreach source vth7 vth6 vth5 vth4
  alter $source dc = 0
end
op
set vptat_mid = $&v(vptat)
foreach source vth7 vth6 vth5 vth4 vth3 vth2 vth1 vth0 vhys vpt5 vpt4 vpt3 vpt2 vpt1 vpt0
  alter $source dc = $high
end
op
let idd = -i(vsupply)
set idd = $&idd
foreach source vhys vpt5 vpt4 vpt3 vpt2 vpt1 vpt0
  alter $source dc = 0
end
op
set vptat_max = $&v(vptat)

* every figure must exist and be in range
let valid = $?ratio_drift_hot * $?ratio_drift_cold * $?leakage_pct * $?ith_min * $?ith_max * $?vptat_min * $?vptat_mid * $?vptat_max * $?pt_step_mv * $?idd
if valid = 1
  if $ith_min lt 0.3e-6
    let valid = 0
  end
  if $ith_max lt 3*$ith_min
    let valid = 0
  end
  if $vptat_mid lt $vptat_min
    let valid = 0
  end
  if $vptat_max lt $vptat_mid
    let valid = 0
  end
  if $pt_step_mv lt 0.1
    let valid = 0
  end
end
if valid = 0
  echo "error: DAC operating point missing or out of range"
  quit 1
end

let ith_min_ua = 1e6*$ith_min
let ith_max_ua = 1e6*$ith_max
let idd_ua = 1e6*$idd
echo "leakage_pct = $leakage_pct"
echo "ith_min_ua = $&ith_min_ua"
echo "ith_max_ua = $&ith_max_ua"
echo "vptat_min_v = $vptat_min"
echo "vptat_mid_v = $vptat_mid"
echo "vptat_max_v = $vptat_max"
echo "pt_step_mv = $pt_step_mv"
echo "idd_ua = $&idd_ua"
echo "ratio_drift_pct = $ratio_drift_hot"
echo "ratio_drift_pct = $ratio_drift_cold"
.endc
.end
