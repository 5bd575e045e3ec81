lysen-trip switch: supply ramp, calibration, alarm with the clock stopped
.param vdd=1.8
.param ramp_us=1
.param t0={ramp_us*1e-6*1.7/vdd}
.param t_stop={t0+410e-6}
.param t_phase={t_stop+10e-6}
.param t_hold=50e-6
.param t_end={t_phase+3*t_hold}
.include ../tables/codes.spice
.include ../circuits/lysen_trip_afe.spice
.include ../circuits/lysen_trip.spice
.include code_steps.spice

* supply ramp through the source resistance
vsupply vdd_s 0 pwl(0 0 {ramp_us*1e-6} {vdd})
rsupply vdd_s vdd 10

* clock through its own resistance, stopped once RDY is due
vclock clk_s 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u {floor((t_stop-5e-6)/10e-6)})
rclock clk_s clk 1k

xdut vdd 0 clk th8 th7 th6 th5 th4 th3 th2 th1 th0 pt5 pt4 pt3 pt2 pt1 pt0 hot rdy lysen_trip
chot hot 0 50f
crdy rdy 0 50f

* threshold: the 135 C code, then the largest code, the 135 C code and the -50 C code
xcode th8 th7 th6 th5 th4 th3 th2 th1 th0 code_steps first={code_135} second=511 third={code_135} fourth={code_m50}
+ t1={t_phase} t2={t_phase+t_hold} t3={t_phase+2*t_hold} high={vdd}

* nominal PT code
vpt0 pt0_s 0 {vdd*0}
rpt0 pt0_s pt0 1k
vpt1 pt1_s 0 {vdd*0}
rpt1 pt1_s pt1 1k
vpt2 pt2_s 0 {vdd*0}
rpt2 pt2_s pt2 1k
vpt3 pt3_s 0 {vdd*0}
rpt3 pt3_s pt3 1k
vpt4 pt4_s 0 {vdd*0}
rpt4 pt4_s pt4 1k
vpt5 pt5_s 0 {vdd*1}
rpt5 pt5_s pt5 1k

.tran 50n {t_end} 0 200n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata switch.dat v(vdd) v(rdy) v(hot) v(xdut.xafe.vr) v(xdut.xafe.vbe) v(xdut.xafe.xcore.e8) v(xdut.xafe.porn) v(xdut.lseat) i(vsupply) v(xdut.lta0) v(xdut.lta1) v(xdut.lta2) v(xdut.lta3) v(xdut.lta4) v(xdut.lta5) v(xdut.lta6) v(xdut.lta7) v(xdut.ltb0) v(xdut.ltb1) v(xdut.ltb2) v(xdut.ltb3) v(xdut.ltb4) v(xdut.ltb5) v(xdut.ltb6) v(xdut.ltb7)
.endc
.end
