.subckt res_segment TOP BOTTOM VSS
* One 0.35 um segment's value at sixteen times its area, four groups in series of four in parallel, for
* the match of R_bias and R_g that sets V_PTAT's gain against Delta V_BE. Repeated instances, since a copy
* made with m shares one mismatch draw.
xa1 TOP mid1 VSS sky130_fd_pr__res_high_po_0p35 l=13.3 $ the ladder step's segment, 14.2 kOhm at 27 C
xa2 TOP mid1 VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xa3 TOP mid1 VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xa4 TOP mid1 VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xb1 mid1 mid2 VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xb2 mid1 mid2 VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xb3 mid1 mid2 VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xb4 mid1 mid2 VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xc1 mid2 mid3 VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xc2 mid2 mid3 VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xc3 mid2 mid3 VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xc4 mid2 mid3 VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xd1 mid3 BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xd2 mid3 BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xd3 mid3 BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
xd4 mid3 BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=13.3
.ends res_segment
