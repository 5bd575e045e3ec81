.subckt outbuf CMPO PORN LRDY LSEAT LCAL LTA7 LTA6 LTA5 LTA4 LTA3 LTA2 LTA1 LTA0 LTB7 LTB6 LTB5 LTB4 LTB3 LTB2 LTB1 LTB0 CMP PORS HOT RDY HYS SEAT SEATB CAL CALB CMPMA CMPMB TA7 TA6 TA5 TA4 TA3 TA2 TA1 TA0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VDD VSS

* comparator output to logic level
xcmp1 CMPO VSS VSS VDD VDD cmpo_b sky130_fd_sc_hd__inv_1
xcmp2 cmpo_b VSS VSS VDD VDD CMP sky130_fd_sc_hd__inv_1

* alarm gate, static so that it follows the die with CLK stopped
xhot LRDY CMP VSS VSS VDD VDD HOT sky130_fd_sc_hd__and2_1
xhys HOT VSS VSS VDD VDD HYS sky130_fd_sc_hd__buf_1
xrdy LRDY VSS VSS VDD VDD RDY sky130_fd_sc_hd__buf_1

* schmitt input on POR_N
xsp1 sn1 PORN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um stack balances the 0.5 um nfet stack
xsp2 sout PORN sn1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair for the feedback tap
xsp3 sn1 sout VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback sets the upper threshold
xsn1 sn2 PORN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ threshold near vdd/2 with the pfet stack
xsn2 sout PORN sn2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair for the feedback tap
xsn3 sn2 sout VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback sets the lower threshold
xpors sout VSS VSS VDD VDD PORS sky130_fd_sc_hd__inv_1

* swap and search controls
xseat LSEAT VSS VSS VDD VDD SEAT sky130_fd_sc_hd__buf_1
xseatb LSEAT VSS VSS VDD VDD SEATB sky130_fd_sc_hd__inv_1
xcal LCAL VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_1
xcalb LCAL VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_1
xcmpma LSEAT LCAL VSS VSS VDD VDD CMPMA sky130_fd_sc_hd__and2b_1
xcmpmb LSEAT LCAL VSS VSS VDD VDD CMPMB sky130_fd_sc_hd__and2_1

* trim codes
xta7 LTA7 VSS VSS VDD VDD TA7 sky130_fd_sc_hd__buf_1
xta6 LTA6 VSS VSS VDD VDD TA6 sky130_fd_sc_hd__buf_1
xta5 LTA5 VSS VSS VDD VDD TA5 sky130_fd_sc_hd__buf_1
xta4 LTA4 VSS VSS VDD VDD TA4 sky130_fd_sc_hd__buf_1
xta3 LTA3 VSS VSS VDD VDD TA3 sky130_fd_sc_hd__buf_1
xta2 LTA2 VSS VSS VDD VDD TA2 sky130_fd_sc_hd__buf_1
xta1 LTA1 VSS VSS VDD VDD TA1 sky130_fd_sc_hd__buf_1
xta0 LTA0 VSS VSS VDD VDD TA0 sky130_fd_sc_hd__buf_1
xtb7 LTB7 VSS VSS VDD VDD TB7 sky130_fd_sc_hd__buf_1
xtb6 LTB6 VSS VSS VDD VDD TB6 sky130_fd_sc_hd__buf_1
xtb5 LTB5 VSS VSS VDD VDD TB5 sky130_fd_sc_hd__buf_1
xtb4 LTB4 VSS VSS VDD VDD TB4 sky130_fd_sc_hd__buf_1
xtb3 LTB3 VSS VSS VDD VDD TB3 sky130_fd_sc_hd__buf_1
xtb2 LTB2 VSS VSS VDD VDD TB2 sky130_fd_sc_hd__buf_1
xtb1 LTB1 VSS VSS VDD VDD TB1 sky130_fd_sc_hd__buf_1
xtb0 LTB0 VSS VSS VDD VDD TB0 sky130_fd_sc_hd__buf_1

.ends outbuf
