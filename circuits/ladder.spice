.subckt ladder_foot TOP BOTTOM VSS
xr1 TOP n1 VSS sky130_fd_pr__res_high_po_1p41 l=4.74 $ segment of R_s, 1.37 kOhm
xr2 n1 n2 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr3 n2 n3 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr4 n3 n4 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr5 n4 n5 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr6 n5 n6 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr7 n6 n7 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr8 n7 n8 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr9 n8 n9 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr10 n9 BOTTOM VSS sky130_fd_pr__res_high_po_1p41 l=4.74
.ends ladder_foot

.subckt ladder_gate A B EN EN_B VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, the tree carries no DC current
xp A EN_B B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ladder_gate

.subckt ladder ITH IFOOT TH3 TH2 TH1 TH0 VPTAT VDD VSS

* R_g, 190 segments
xfoot1 IFOOT foot1 VSS ladder_foot
xfoot2 foot1 foot2 VSS ladder_foot
xfoot3 foot2 foot3 VSS ladder_foot
xfoot4 foot3 foot4 VSS ladder_foot
xfoot5 foot4 foot5 VSS ladder_foot
xfoot6 foot5 foot6 VSS ladder_foot
xfoot7 foot6 foot7 VSS ladder_foot
xfoot8 foot7 foot8 VSS ladder_foot
xfoot9 foot8 foot9 VSS ladder_foot
xfoot10 foot9 foot10 VSS ladder_foot
xfoot11 foot10 foot11 VSS ladder_foot
xfoot12 foot11 foot12 VSS ladder_foot
xfoot13 foot12 foot13 VSS ladder_foot
xfoot14 foot13 foot14 VSS ladder_foot
xfoot15 foot14 foot15 VSS ladder_foot
xfoot16 foot15 foot16 VSS ladder_foot
xfoot17 foot16 foot17 VSS ladder_foot
xfoot18 foot17 foot18 VSS ladder_foot
xfoot19 foot18 VSS VSS ladder_foot

* taps, tap0 is IFOOT and tap15 is ITH
xr1 tap1 IFOOT VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr2 tap2 tap1 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr3 tap3 tap2 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr4 tap4 tap3 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr5 tap5 tap4 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr6 tap6 tap5 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr7 tap7 tap6 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr8 tap8 tap7 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr9 tap9 tap8 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr10 tap10 tap9 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr11 tap11 tap10 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr12 tap12 tap11 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr13 tap13 tap12 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr14 tap14 tap13 VSS sky130_fd_pr__res_high_po_1p41 l=4.74
xr15 ITH tap14 VSS sky130_fd_pr__res_high_po_1p41 l=4.74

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

.ends ladder
