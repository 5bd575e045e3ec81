.subckt thdac_stack D G S B
xm1 n1 G S B sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same device as the core source, five in series for a fifth of its current
xm2 n2 G n1 B sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 n3 G n2 B sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 n4 G n3 B sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 D G n4 B sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends thdac_stack

.subckt thdac_unit OUT VG VC VDD
xupper mid VG VDD VDD thdac_stack
xlower drain VG mid VDD thdac_stack
xcascode OUT VC drain VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core cascode size
.ends thdac_unit

.subckt thdac VG VC TH8 TH7 TH6 TH5 TH4 PT5 PT4 PT3 PT2 PT1 PT0 HYS ITH IFOOT VDD VSS

* bit complements
xinv_th8 TH8 VSS VSS VDD VDD th8_b sky130_fd_sc_hd__inv_1
xinv_th7 TH7 VSS VSS VDD VDD th7_b sky130_fd_sc_hd__inv_1
xinv_th6 TH6 VSS VSS VDD VDD th6_b sky130_fd_sc_hd__inv_1
xinv_th5 TH5 VSS VSS VDD VDD th5_b sky130_fd_sc_hd__inv_1
xinv_th4 TH4 VSS VSS VDD VDD th4_b sky130_fd_sc_hd__inv_1
xinv_hys HYS VSS VSS VDD VDD hys_b sky130_fd_sc_hd__inv_1
xinv_pt5 PT5 VSS VSS VDD VDD pt5_b sky130_fd_sc_hd__inv_1
xinv_pt4 PT4 VSS VSS VDD VDD pt4_b sky130_fd_sc_hd__inv_1
xinv_pt3 PT3 VSS VSS VDD VDD pt3_b sky130_fd_sc_hd__inv_1
xinv_pt2 PT2 VSS VSS VDD VDD pt2_b sky130_fd_sc_hd__inv_1
xinv_pt1 PT1 VSS VSS VDD VDD pt1_b sky130_fd_sc_hd__inv_1
xinv_pt0 PT0 VSS VSS VDD VDD pt0_b sky130_fd_sc_hd__inv_1

* base of 13 units, always into ITH
xbase1 ITH VG VC VDD thdac_unit
xbase2 ITH VG VC VDD thdac_unit
xbase3 ITH VG VC VDD thdac_unit
xbase4 ITH VG VC VDD thdac_unit
xbase5 ITH VG VC VDD thdac_unit
xbase6 ITH VG VC VDD thdac_unit
xbase7 ITH VG VC VDD thdac_unit
xbase8 ITH VG VC VDD thdac_unit
xbase9 ITH VG VC VDD thdac_unit
xbase10 ITH VG VC VDD thdac_unit
xbase11 ITH VG VC VDD thdac_unit
xbase12 ITH VG VC VDD thdac_unit
xbase13 ITH VG VC VDD thdac_unit

* TH8, 16 units
xth8_1 group8 VG VC VDD thdac_unit
xth8_2 group8 VG VC VDD thdac_unit
xth8_3 group8 VG VC VDD thdac_unit
xth8_4 group8 VG VC VDD thdac_unit
xth8_5 group8 VG VC VDD thdac_unit
xth8_6 group8 VG VC VDD thdac_unit
xth8_7 group8 VG VC VDD thdac_unit
xth8_8 group8 VG VC VDD thdac_unit
xth8_9 group8 VG VC VDD thdac_unit
xth8_10 group8 VG VC VDD thdac_unit
xth8_11 group8 VG VC VDD thdac_unit
xth8_12 group8 VG VC VDD thdac_unit
xth8_13 group8 VG VC VDD thdac_unit
xth8_14 group8 VG VC VDD thdac_unit
xth8_15 group8 VG VC VDD thdac_unit
xth8_16 group8 VG VC VDD thdac_unit
xith_th8 ITH th8_b group8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size keeps the junction leakage low
xdump_th8 VSS TH8 group8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TH7, 8 units
xth7_1 group7 VG VC VDD thdac_unit
xth7_2 group7 VG VC VDD thdac_unit
xth7_3 group7 VG VC VDD thdac_unit
xth7_4 group7 VG VC VDD thdac_unit
xth7_5 group7 VG VC VDD thdac_unit
xth7_6 group7 VG VC VDD thdac_unit
xth7_7 group7 VG VC VDD thdac_unit
xth7_8 group7 VG VC VDD thdac_unit
xith_th7 ITH th7_b group7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size keeps the junction leakage low
xdump_th7 VSS TH7 group7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TH6, 4 units
xth6_1 group6 VG VC VDD thdac_unit
xth6_2 group6 VG VC VDD thdac_unit
xth6_3 group6 VG VC VDD thdac_unit
xth6_4 group6 VG VC VDD thdac_unit
xith_th6 ITH th6_b group6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size keeps the junction leakage low
xdump_th6 VSS TH6 group6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TH5, 2 units
xth5_1 group5 VG VC VDD thdac_unit
xth5_2 group5 VG VC VDD thdac_unit
xith_th5 ITH th5_b group5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size keeps the junction leakage low
xdump_th5 VSS TH5 group5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TH4, 1 unit
xth4_1 group4 VG VC VDD thdac_unit
xith_th4 ITH th4_b group4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size keeps the junction leakage low
xdump_th4 VSS TH4 group4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis, a tenth of a unit
* Long devices keep this chain short, because the hysteresis needs no unit match.
xhys1 hys1 VG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=20, twenty in series match 20 stacks of the unit device
xhys2 hys2 VG hys1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys3 hys3 VG hys2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys4 hys4 VG hys3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys5 hys5 VG hys4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys6 hys6 VG hys5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys7 hys7 VG hys6 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys8 hys8 VG hys7 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys9 hys9 VG hys8 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys10 hys10 VG hys9 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys11 hys11 VG hys10 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys12 hys12 VG hys11 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys13 hys13 VG hys12 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys14 hys14 VG hys13 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys15 hys15 VG hys14 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys16 hys16 VG hys15 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys17 hys17 VG hys16 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys18 hys18 VG hys17 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys19 hys19 VG hys18 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys20 hys_drain VG hys19 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhys_cascode group_hys VC hys_drain VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core cascode size
xith_hys ITH hys_b group_hys VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size keeps the junction leakage low
xdump_hys VSS HYS group_hys VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim ladder, shunts of two stacks and series arms of one
* Every shunt drain is pinched off, so the ladder halves the current at each node whatever the
* output voltages. PT5 takes one unit and PT0 a 32nd of it.
xarm4 rail4 VG VDD VDD thdac_stack
xarm3 rail3 VG rail4 VDD thdac_stack
xarm2 rail2 VG rail3 VDD thdac_stack
xarm1 rail1 VG rail2 VDD thdac_stack
xarm0 rail0 VG rail1 VDD thdac_stack
xshunt5_upper shunt5 VG VDD VDD thdac_stack
xshunt5_lower pt5_drain VG shunt5 VDD thdac_stack
xshunt4_upper shunt4 VG rail4 VDD thdac_stack
xshunt4_lower pt4_drain VG shunt4 VDD thdac_stack
xshunt3_upper shunt3 VG rail3 VDD thdac_stack
xshunt3_lower pt3_drain VG shunt3 VDD thdac_stack
xshunt2_upper shunt2 VG rail2 VDD thdac_stack
xshunt2_lower pt2_drain VG shunt2 VDD thdac_stack
xshunt1_upper shunt1 VG rail1 VDD thdac_stack
xshunt1_lower pt1_drain VG shunt1 VDD thdac_stack
xshunt0_upper shunt0 VG rail0 VDD thdac_stack
xshunt0_lower pt0_drain VG shunt0 VDD thdac_stack
xterm_upper term VG rail0 VDD thdac_stack
xterm_lower term_drain VG term VDD thdac_stack

* trim outputs
xpt5_cascode group_pt5 VC pt5_drain VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core cascode size
xifoot_pt5 IFOOT pt5_b group_pt5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size keeps the junction leakage low
xdump_pt5 VSS PT5 group_pt5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt4_cascode group_pt4 VC pt4_drain VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core cascode size
xifoot_pt4 IFOOT pt4_b group_pt4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_pt4 VSS PT4 group_pt4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt3_cascode group_pt3 VC pt3_drain VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core cascode size
xifoot_pt3 IFOOT pt3_b group_pt3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_pt3 VSS PT3 group_pt3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt2_cascode group_pt2 VC pt2_drain VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core cascode size
xifoot_pt2 IFOOT pt2_b group_pt2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_pt2 VSS PT2 group_pt2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt1_cascode group_pt1 VC pt1_drain VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core cascode size
xifoot_pt1 IFOOT pt1_b group_pt1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_pt1 VSS PT1 group_pt1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt0_cascode group_pt0 VC pt0_drain VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core cascode size
xifoot_pt0 IFOOT pt0_b group_pt0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_pt0 VSS PT0 group_pt0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xterm_cascode VSS VC term_drain VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ladder termination, always dumped

.ends thdac
