.subckt swap_gate A B EN EN_B VDD VSS
* lvt pair, because standard devices leave a dead zone near 0.9 V at ss_cold
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 20 kOhm on from 0.2 to 1.2 V at ss_cold
xp A EN_B B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 leaks 55 times less than the shortest when off near VDD at ff_hot
.ends swap_gate

.subckt swap_output A B EN EN_B VDD VSS
* The off gate on the biasing op-amp's output sees CMPO near a rail on one side and VG on the other, and
* the shortest lvt pfet with CMPO high leaks 0.2 uA into VG at ff_hot, which moved the core with HOT.
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.16 nA off at ff_hot
xp A EN_B B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=2 leaks 0.65 nA off at ff_hot, under 30 kOhm on at 0.9 V
.ends swap_output

.subckt swap_drive A B EN VSS
* VG stays within 0.4 to 0.6 V, so an nfet alone passes it, and a standard device leaks under 1 pA off
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 kOhm on at VG, a pole far above the core loop's crossing
.ends swap_drive

.subckt swap VBE VR VG VPTAT AINP AOUT BINP BOUT CMPO SEAT SEATB CAL CALB VDD VSS

* op-amp A biases the core while SEAT is high
xa_bias AINP VR SEAT SEATB VDD VSS swap_gate
xa_drive AOUT VG SEAT VSS swap_drive

* op-amp A is searched or compares while SEAT is low
xa_input AINP a_select SEATB SEAT VDD VSS swap_gate
xa_search a_select VBE CAL CALB VDD VSS swap_gate
xa_compare a_select VPTAT CALB CAL VDD VSS swap_gate
xa_output AOUT CMPO SEATB SEAT VDD VSS swap_output

* op-amp B biases the core while SEAT is low
xb_bias BINP VR SEATB SEAT VDD VSS swap_gate
xb_drive BOUT VG SEATB VSS swap_drive

* op-amp B is searched or compares while SEAT is high
xb_input BINP b_select SEAT SEATB VDD VSS swap_gate
xb_search b_select VBE CAL CALB VDD VSS swap_gate
xb_compare b_select VPTAT CALB CAL VDD VSS swap_gate
xb_output BOUT CMPO SEAT SEATB VDD VSS swap_output

.ends swap
