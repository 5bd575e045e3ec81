.subckt ptat_core VBE VR VG VC POR_N VDD VSS

* bipolar array, Q1 centre and Q8 around it
xq1 VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8a VSS VSS e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8b VSS VSS e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8c VSS VSS e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8d VSS VSS e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8e VSS VSS e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8f VSS VSS e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8g VSS VSS e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8h VSS VSS e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* r_bias
* Sixteen-fold segments, as R_g's, so the two match within a quarter of the single segments' 0.47 and
* 0.22 % (the kit's 2.06 % um body).
xrb1 VR rb1 VSS res_segment $ four segments, 56.8 kOhm at 27 C
xrb2 rb1 rb2 VSS res_segment
xrb3 rb2 rb3 VSS res_segment
xrb4 rb3 e8 VSS res_segment

* decoupling of VBE
* The comparator's input pair couples a code change's V_PTAT step onto VBE through about 2 pF of gate
* and well, which emptied the core for a microsecond.
xcdec VBE VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pF against the pair's coupling

* core sources
* Each branch is ten DAC units in parallel, ten W=1 L=4 in series under a W=1 L=1 cascode, so the
* DAC unit is exactly a tenth of the core current at every temperature. The drain-end device keeps the
* plain name for the headroom read.

xm1_1 s1_1 VG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm1_2 s1_2 VG s1_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm1_3 s1_3 VG s1_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm1_4 s1_4 VG s1_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm1_5 s1_5 VG s1_4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm1_6 s1_6 VG s1_5 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm1_7 s1_7 VG s1_6 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm1_8 s1_8 VG s1_7 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm1_9 s1_9 VG s1_8 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm1 s1 VG s1_9 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm1c VBE VC s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10

xm2_1 s2_1 VG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm2_2 s2_2 VG s2_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm2_3 s2_3 VG s2_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm2_4 s2_4 VG s2_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm2_5 s2_5 VG s2_4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm2_6 s2_6 VG s2_5 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm2_7 s2_7 VG s2_6 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm2_8 s2_8 VG s2_7 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm2_9 s2_9 VG s2_8 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm2 s2 VG s2_9 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xm2c VR VC s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10

* copy of the core current
xmc sc VG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=16 for a quarter of the unit current
xmcc copy VC sc VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
xmna copy copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=8 for mirror match at 0.25 uA

* cascode bias
xmnv VC copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two mirrors of the copy, so VC sits about 0.2 V lower
xmnv2 VC copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx1 x1 VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=32 in two halves
xmx2 VC VC x1 VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second half of the long diode

* start-up
xms1 sense copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the copy
xms2 sense copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the copy
xmr1 r1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak reference stack, about 0.1 uA
xmr2 r2 VSS r1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak reference stack
xmr3 r3 VSS r2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak reference stack
xmr4 r4 VSS r3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak reference stack
xmr5 r5 VSS r4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak reference stack
xmr6 sense VSS r5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak reference stack
xmsg VG sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=4 limits the kick on VG
xmsc VC sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=4 limits the kick on VC

* started detector and latch
xmd1 porb copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the copy
xmd2 porb copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the copy
xmd3 porb copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the copy
xmd4 porb copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the copy
xmp1 p1 POR_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak reference, off once latched
xmp2 porb POR_N p1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak reference, off once latched
xmh porb POR_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the latch
xip POR_N porb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin POR_N porb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb VDD porb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ porb follows VDD on power-up
xcp POR_N VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ POR_N held low on power-up

* Drain POR_N when VDD collapses, because the high-threshold pfet leaves it stuck near 0.6 V.
xmclr VSS VDD POR_N POR_N sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ptat_core
