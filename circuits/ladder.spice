.subckt ladder_step TOP BOTTOM VSS
xr1 TOP BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3 $ core R_bias segment, ten in parallel, so R_g is exactly 182.5 steps
xr2 TOP BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xr3 TOP BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xr4 TOP BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xr5 TOP BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xr6 TOP BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xr7 TOP BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xr8 TOP BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xr9 TOP BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xr10 TOP BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
.ends ladder_step

.subckt ladder_gate A B EN EN_B VDD VSS
* lvt pair, because standard devices leave a dead zone near 0.9 V at ss_cold
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 20 kOhm on from 0.2 to 1.2 V at ss_cold
xp A EN_B B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest lvt pfet
.ends ladder_gate

.subckt ladder ITH IFOOT TH3 TH2 TH1 TH0 VPTAT VDD VSS

* R_g, 18 1/4 core segments
* The quarter segment keeps V_PTAT at the code table's with the DAC unit at a tenth of the core current.
xfoot1 IFOOT foot1 VSS res_segment $ R_bias's sixteen-fold segment, so R_th tracks and matches R_bias
xfoot2 foot1 foot2 VSS res_segment
xfoot3 foot2 foot3 VSS res_segment
xfoot4 foot3 foot4 VSS res_segment
xfoot5 foot4 foot5 VSS res_segment
xfoot6 foot5 foot6 VSS res_segment
xfoot7 foot6 foot7 VSS res_segment
xfoot8 foot7 foot8 VSS res_segment
xfoot9 foot8 foot9 VSS res_segment
xfoot10 foot9 foot10 VSS res_segment
xfoot11 foot10 foot11 VSS res_segment
xfoot12 foot11 foot12 VSS res_segment
xfoot13 foot12 foot13 VSS res_segment
xfoot14 foot13 foot14 VSS res_segment
xfoot15 foot14 foot15 VSS res_segment
xfoot16 foot15 foot16 VSS res_segment
xfoot17 foot16 foot17 VSS res_segment
xfoot18 foot17 foot18 VSS res_segment
xquarter1 foot18 VSS VSS res_segment
xquarter2 foot18 VSS VSS res_segment
xquarter3 foot18 VSS VSS res_segment
xquarter4 foot18 VSS VSS res_segment

* taps, tap0 is IFOOT and tap15 is ITH
xstep1 tap1 IFOOT VSS ladder_step
xstep2 tap2 tap1 VSS ladder_step
xstep3 tap3 tap2 VSS ladder_step
xstep4 tap4 tap3 VSS ladder_step
xstep5 tap5 tap4 VSS ladder_step
xstep6 tap6 tap5 VSS ladder_step
xstep7 tap7 tap6 VSS ladder_step
xstep8 tap8 tap7 VSS ladder_step
xstep9 tap9 tap8 VSS ladder_step
xstep10 tap10 tap9 VSS ladder_step
xstep11 tap11 tap10 VSS ladder_step
xstep12 tap12 tap11 VSS ladder_step
xstep13 tap13 tap12 VSS ladder_step
xstep14 tap14 tap13 VSS ladder_step
xstep15 ITH tap14 VSS ladder_step

* bit complements
xinv_th0 TH0 VSS VSS VDD VDD th0_b sky130_fd_sc_hd__inv_1
xinv_th1 TH1 VSS VSS VDD VDD th1_b sky130_fd_sc_hd__inv_1
xinv_th2 TH2 VSS VSS VDD VDD th2_b sky130_fd_sc_hd__inv_1
xinv_th3 TH3 VSS VSS VDD VDD th3_b sky130_fd_sc_hd__inv_1

* first level on TH0
xeven1_0 IFOOT level1_0 th0_b TH0 VDD VSS ladder_gate
xodd1_0 tap1 level1_0 TH0 th0_b VDD VSS ladder_gate
xeven1_1 tap2 level1_1 th0_b TH0 VDD VSS ladder_gate
xodd1_1 tap3 level1_1 TH0 th0_b VDD VSS ladder_gate
xeven1_2 tap4 level1_2 th0_b TH0 VDD VSS ladder_gate
xodd1_2 tap5 level1_2 TH0 th0_b VDD VSS ladder_gate
xeven1_3 tap6 level1_3 th0_b TH0 VDD VSS ladder_gate
xodd1_3 tap7 level1_3 TH0 th0_b VDD VSS ladder_gate
xeven1_4 tap8 level1_4 th0_b TH0 VDD VSS ladder_gate
xodd1_4 tap9 level1_4 TH0 th0_b VDD VSS ladder_gate
xeven1_5 tap10 level1_5 th0_b TH0 VDD VSS ladder_gate
xodd1_5 tap11 level1_5 TH0 th0_b VDD VSS ladder_gate
xeven1_6 tap12 level1_6 th0_b TH0 VDD VSS ladder_gate
xodd1_6 tap13 level1_6 TH0 th0_b VDD VSS ladder_gate
xeven1_7 tap14 level1_7 th0_b TH0 VDD VSS ladder_gate
xodd1_7 ITH level1_7 TH0 th0_b VDD VSS ladder_gate

* second level on TH1
xeven2_0 level1_0 level2_0 th1_b TH1 VDD VSS ladder_gate
xodd2_0 level1_1 level2_0 TH1 th1_b VDD VSS ladder_gate
xeven2_1 level1_2 level2_1 th1_b TH1 VDD VSS ladder_gate
xodd2_1 level1_3 level2_1 TH1 th1_b VDD VSS ladder_gate
xeven2_2 level1_4 level2_2 th1_b TH1 VDD VSS ladder_gate
xodd2_2 level1_5 level2_2 TH1 th1_b VDD VSS ladder_gate
xeven2_3 level1_6 level2_3 th1_b TH1 VDD VSS ladder_gate
xodd2_3 level1_7 level2_3 TH1 th1_b VDD VSS ladder_gate

* third level on TH2
xeven3_0 level2_0 level3_0 th2_b TH2 VDD VSS ladder_gate
xodd3_0 level2_1 level3_0 TH2 th2_b VDD VSS ladder_gate
xeven3_1 level2_2 level3_1 th2_b TH2 VDD VSS ladder_gate
xodd3_1 level2_3 level3_1 TH2 th2_b VDD VSS ladder_gate

* fourth level on TH3
xeven4_0 level3_0 VPTAT th3_b TH3 VDD VSS ladder_gate
xodd4_0 level3_1 VPTAT TH3 th3_b VDD VSS ladder_gate

* decoupling of VPTAT
* The comparator's input pair couples V_PTAT onto VBE, and V_PTAT follows VG through the DAC, so a
* second path closed around the core loop and took its margin at codes far above the die.
xcvptat VPTAT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pF on the ladder's 0.3 MOhm, a pole near 100 kHz, below the loop's crossing
.ends ladder
