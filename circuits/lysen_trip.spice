.subckt lysen_trip VDD VSS CLK TH8 TH7 TH6 TH5 TH4 TH3 TH2 TH1 TH0 PT5 PT4 PT3 PT2 PT1 PT0 HOT RDY

xafe VDD VSS TH8 TH7 TH6 TH5 TH4 TH3 TH2 TH1 TH0 PT5 PT4 PT3 PT2 PT1 PT0 HOT RDY CMP PORS LRDY LSEAT LCAL LTA7 LTA6 LTA5 LTA4 LTA3 LTA2 LTA1 LTA0 LTB7 LTB6 LTB5 LTB4 LTB3 LTB2 LTB1 LTB0 lysen_trip_afe

* calibration search
* ngspice lists a digital vector most significant bit first
acal_in [CMP PORS CLK] [d_cmp d_por d_clk] cal_fsm_in
afsm [d_cmp d_por d_clk] [d_tb7 d_tb6 d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0 d_ta7 d_ta6 d_ta5 d_ta4 d_ta3 d_ta2 d_ta1 d_ta0 d_rdy d_cal d_seat] cal_fsm_logic
acal_out [d_tb7 d_tb6 d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0 d_ta7 d_ta6 d_ta5 d_ta4 d_ta3 d_ta2 d_ta1 d_ta0 d_rdy d_cal d_seat] [LTB7 LTB6 LTB5 LTB4 LTB3 LTB2 LTB1 LTB0 LTA7 LTA6 LTA5 LTA4 LTA3 LTA2 LTA1 LTA0 LRDY LCAL LSEAT] cal_fsm_out
.model cal_fsm_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model cal_fsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"]
.model cal_fsm_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

.ends lysen_trip
