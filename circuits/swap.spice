.subckt swap_gate A B EN EN_B VDD VSS
* lvt pair, because standard devices leave a dead zone near 0.9 V at ss_cold
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 20 kOhm on from 0.2 to 1.2 V at ss_cold
xp A EN_B B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest lvt pfet
.ends swap_gate

.subckt swap VBE VR VG VPTAT AINP AOUT BINP BOUT CMPO SEAT SEATB CAL CALB VDD VSS

* op-amp A biases the core while SEAT is high
xa_bias AINP VR SEAT SEATB VDD VSS swap_gate
xa_drive AOUT VG SEAT SEATB VDD VSS swap_gate

* op-amp A is searched or compares while SEAT is low
xa_input AINP a_select SEATB SEAT VDD VSS swap_gate
xa_search a_select VBE CAL CALB VDD VSS swap_gate
xa_compare a_select VPTAT CALB CAL VDD VSS swap_gate
xa_output AOUT CMPO SEATB SEAT VDD VSS swap_gate

* op-amp B biases the core while SEAT is low
xb_bias BINP VR SEATB SEAT VDD VSS swap_gate
xb_drive BOUT VG SEATB SEAT VDD VSS swap_gate

* op-amp B is searched or compares while SEAT is high
xb_input BINP b_select SEAT SEATB VDD VSS swap_gate
xb_search b_select VBE CAL CALB VDD VSS swap_gate
xb_compare b_select VPTAT CALB CAL VDD VSS swap_gate
xb_output BOUT CMPO SEAT SEATB VDD VSS swap_gate

.ends swap
