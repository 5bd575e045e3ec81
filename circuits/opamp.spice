* one input finger, the unit of every ratio in the pair
* A trim half of n fingers is one device with m and mult equal to n, which draws one mismatch value at
* the half's area, as the base does.
.subckt opamp_finger d g s b
xm d g s b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=2 for matching, w=0.42 sets the step
.ends opamp_finger

* two fingers in series carry half a finger's current
.subckt opamp_finger_series d g s b
x1 d g middle b opamp_finger
x2 middle g s b opamp_finger
.ends opamp_finger_series

* gate and drain of one trim half go to side A (INP, FIRST) or side B (INN, MIRROR)
.subckt opamp_steer gate drain INP INN FIRST MIRROR SELA SELB VDD VSS
xga gate SELA INP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates see no current, minimum size
xgap gate SELB INP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb gate SELB INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgbp gate SELA INN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda drain SELA FIRST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 0.1 uA, drop well below 1 mV
xdb drain SELB MIRROR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends opamp_steer

* half selects for one unit: half 1 rests on A, half 2 on B, and both follow the sign when set
.subckt opamp_select BIT SIGN SIGNB SELA1 SELB1 SELA2 SELB2 VDD VSS
xn1 BIT SIGNB VSS VSS VDD VDD SELA1 sky130_fd_sc_hd__nand2_1
xi1 SELA1 VSS VSS VDD VDD SELB1 sky130_fd_sc_hd__inv_1
xn2 BIT SIGN VSS VSS VDD VDD SELB2 sky130_fd_sc_hd__nand2_1
xi2 SELB2 VSS VSS VDD VDD SELA2 sky130_fd_sc_hd__inv_1
.ends opamp_select

.subckt opamp INP INN OUT TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMPM VG VC VDD VSS

* tail
xtail1 tail VG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three units, no cascode so the tail can rise to 1.4 V
xtail2 tail VG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tail VG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed pair
xbasea1 FIRST INP tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=425 mult=425 $ trim finger repeated, one mismatch draw for the whole base area
xbasea2 FIRST INP tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=425 mult=425
xbaseb1 MIRROR INN tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=425 mult=425
xbaseb2 MIRROR INN tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=425 mult=425

* trim selects
xsignb TRIM7 VSS VSS VDD VDD SIGNB sky130_fd_sc_hd__inv_1
xcmpmb CMPM VSS VSS VDD VDD CMPMB sky130_fd_sc_hd__inv_1
xsel0 TRIM0 TRIM7 SIGNB sa01 sb01 sa02 sb02 VDD VSS opamp_select
xsel1 TRIM1 TRIM7 SIGNB sa11 sb11 sa12 sb12 VDD VSS opamp_select
xsel2 TRIM2 TRIM7 SIGNB sa21 sb21 sa22 sb22 VDD VSS opamp_select
xsel3 TRIM3 TRIM7 SIGNB sa31 sb31 sa32 sb32 VDD VSS opamp_select
xsel4 TRIM4 TRIM7 SIGNB sa41 sb41 sa42 sb42 VDD VSS opamp_select
xsel5 TRIM5 TRIM7 SIGNB sa51 sb51 sa52 sb52 VDD VSS opamp_select
xsel6 TRIM6 TRIM7 SIGNB sa61 sb61 sa62 sb62 VDD VSS opamp_select
xselh CMPMB TRIM7 SIGNB sah1 sbh1 sah2 sbh2 VDD VSS opamp_select

* trim units, two halves each
xu01 d01 g01 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1 $ each half the pair's finger times its weight
xu02 d02 g02 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xu11 d11 g11 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xu12 d12 g12 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xu21 d21 g21 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xu22 d22 g22 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xu31 d31 g31 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xu32 d32 g32 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xu41 d41 g41 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xu42 d42 g42 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xu51 d51 g51 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xu52 d52 g52 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xu61 d61 g61 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
xu62 d62 g62 tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
xuh1 dh1 gh1 tail tail opamp_finger_series
xuh2 dh2 gh2 tail tail opamp_finger_series

xs01 g01 d01 INP INN FIRST MIRROR sa01 sb01 VDD VSS opamp_steer
xs02 g02 d02 INP INN FIRST MIRROR sa02 sb02 VDD VSS opamp_steer
xs11 g11 d11 INP INN FIRST MIRROR sa11 sb11 VDD VSS opamp_steer
xs12 g12 d12 INP INN FIRST MIRROR sa12 sb12 VDD VSS opamp_steer
xs21 g21 d21 INP INN FIRST MIRROR sa21 sb21 VDD VSS opamp_steer
xs22 g22 d22 INP INN FIRST MIRROR sa22 sb22 VDD VSS opamp_steer
xs31 g31 d31 INP INN FIRST MIRROR sa31 sb31 VDD VSS opamp_steer
xs32 g32 d32 INP INN FIRST MIRROR sa32 sb32 VDD VSS opamp_steer
xs41 g41 d41 INP INN FIRST MIRROR sa41 sb41 VDD VSS opamp_steer
xs42 g42 d42 INP INN FIRST MIRROR sa42 sb42 VDD VSS opamp_steer
xs51 g51 d51 INP INN FIRST MIRROR sa51 sb51 VDD VSS opamp_steer
xs52 g52 d52 INP INN FIRST MIRROR sa52 sb52 VDD VSS opamp_steer
xs61 g61 d61 INP INN FIRST MIRROR sa61 sb61 VDD VSS opamp_steer
xs62 g62 d62 INP INN FIRST MIRROR sa62 sb62 VDD VSS opamp_steer
xsh1 gh1 dh1 INP INN FIRST MIRROR sah1 sbh1 VDD VSS opamp_steer
xsh2 gh2 dh2 INP INN FIRST MIRROR sah2 sbh2 VDD VSS opamp_steer

* first-stage load
* One diode finger on FIRST and a follower clamp on each side set the first-stage gain near 30
* and hold its swing to about 0.1 V, so a search decision settles well inside a cycle.
xloadb MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=31 mult=31 $ load, drive and clamp share this finger
xloadbh MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the FIRST diode
xloada FIRST MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=31 mult=31
xloadd FIRST FIRST VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the first-stage gain
xclampa VDD CLAMP FIRST VSS sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclampb VDD CLAMP MIRROR VSS sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second stage
xsrc source VG VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one and a half units, the side current of the pair
xsrcc OUT VC source VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide and short, so the unit keeps 100 mV over saturation at ss_cold
xcasc OUT CASN drive VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode for gain
xdrive drive FIRST VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=32 mult=32 $ load finger density

* replicas and bias
xrep1 rep1s VG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.1 uA
xrep1c CLAMP VC rep1s VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so its gate drive leaves xrep1 100 mV over saturation at ss_cold
xclamp CLAMP CLAMP BALANCE VSS sky130_fd_pr__nfet_01v8 w=192 l=0.6 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 64 clamp fingers keep CLAMP low enough for the replica's headroom
xbal BALANCE BALANCE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ near the load density
xrep2 VGREP BALANCE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xvgrep VGREP VGREP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ density of the unit source on VG
xrep3 rep3s VG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.25 uA lifts CASN, so the drivers keep 100 mV over saturation
xrep3c CASN VC rep3s VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasn CASN CASN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode lifts CASN above the drive level

* miller capacitor with a switch at each plate
* The capacitor is large against the first-stage node and the nulling resistor puts its zero
* near the output pole, because VG carries about 4 pF of gate load.
xcc plate1 plate2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrz1 FIRST zero3 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrz2 zero3 zero2 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrz3 zero2 zero1 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrz4 zero1 zero0 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xp1 plate1 CMPMB zero0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1r plate1 CMPM BALANCE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 plate2 CMPMB OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2p plate2 CMPM OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2r plate2 CMPM VGREP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2rp plate2 CMPMB VGREP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends opamp
