.subckt lysen_trip_afe VDD VSS TH8 TH7 TH6 TH5 TH4 TH3 TH2 TH1 TH0 PT5 PT4 PT3 PT2 PT1 PT0 HOT RDY CMP PORS LRDY LSEAT LCAL LTA7 LTA6 LTA5 LTA4 LTA3 LTA2 LTA1 LTA0 LTB7 LTB6 LTB5 LTB4 LTB3 LTB2 LTB1 LTB0

* core and its two op-amps
xcore VBE VR VG VC PORN VDD VSS ptat_core
xopa ainp VBE aout TA7 TA6 TA5 TA4 TA3 TA2 TA1 TA0 CMPMA VG VC VDD VSS opamp
xopb binp VBE bout TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 CMPMB VG VC VDD VSS opamp
xswap VBE VR VG VPTAT ainp aout binp bout CMPO SEAT SEATB CAL CALB VDD VSS swap

* threshold
xdac VG VC TH8 TH7 TH6 TH5 TH4 PT5 PT4 PT3 PT2 PT1 PT0 HYS ITH IFOOT VDD VSS thdac
xladder ITH IFOOT TH3 TH2 TH1 TH0 VPTAT VDD VSS ladder

* logic levels
xbuf CMPO PORN LRDY LSEAT LCAL LTA7 LTA6 LTA5 LTA4 LTA3 LTA2 LTA1 LTA0 LTB7 LTB6 LTB5 LTB4 LTB3 LTB2 LTB1 LTB0 CMP PORS HOT RDY HYS SEAT SEATB CAL CALB CMPMA CMPMB TA7 TA6 TA5 TA4 TA3 TA2 TA1 TA0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VDD VSS outbuf

* estimated wire loads
cw_vbe VBE VSS 60f
cw_vr VR VSS 30f
cw_vg VG VSS 120f
cw_vc VC VSS 120f
cw_vptat VPTAT VSS 40f
cw_ith ITH VSS 30f
cw_ifoot IFOOT VSS 30f
cw_ainp ainp VSS 20f
cw_binp binp VSS 20f
cw_aout aout VSS 20f
cw_bout bout VSS 20f
cw_cmpo CMPO VSS 30f
cw_porn PORN VSS 20f
cw_hys HYS VSS 30f
cw_cmpma CMPMA VSS 20f
cw_cmpmb CMPMB VSS 20f
cw_seat SEAT VSS 30f
cw_seatb SEATB VSS 30f
cw_cal CAL VSS 30f
cw_calb CALB VSS 30f

.ends lysen_trip_afe
