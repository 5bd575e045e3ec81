lysen-trip op-amp calibration: search by cal_fsm at a PNP-held common mode, then follower
.param t_por=20u

* supply and bias reference
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 10
bref vg 0 i=1u*(temper+273.15)/300.15
xref_top ref_mid vg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_cas vg vc ref_mid vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
bcas vc 0 i=1u*(temper+273.15)/300.15
xcas_bias vc vc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvg vg 0 500f
cvc vc 0 200f
rhalf_top vdd half 1meg
rhalf_bottom half 0 1meg

* PNP-held common mode
bpnp vdd vbe i=1u*(temper+273.15)/300.15
xpnp 0 0 vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
cvbe vbe 0 60f

* op-amp with the input switches of its search and of the follower
xop vbe inn out ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0 cmpm vg vc vdd 0 opamp
xsearch_n inn cmpm vbe 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsearch_p inn follow vbe vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow_n inn follow out 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow_p inn cmpm out vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cinn inn 0 20f
* the follower drives the load that VG puts on an op-amp in use
cout out 0 5p

* output polarity to the search
xcmp1 out 0 0 vdd vdd out_b sky130_fd_sc_hd__inv_1
xcmp2 out_b 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_1

* clock and power-on reset through their own resistances
vclock clk_s 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclock clk_s clk 1k
vpor por_s 0 pwl(0 0 {t_por} 0 {t_por+20n} {vdd})
rpor por_s por 1k

* search logic
acal_in [cmp por clk] [d_cmp d_por d_clk] cal_in
afsm [d_cmp d_por d_clk] [d_tb7 d_tb6 d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0 d_ta7 d_ta6 d_ta5 d_ta4 d_ta3 d_ta2 d_ta1 d_ta0 d_rdy d_cal d_seat] cal_logic
aseat_b d_seat d_seat_b cal_inv
acmpm [d_cal d_seat_b] d_cmpm cal_and
afollow d_cmpm d_follow cal_inv
acal_out [d_ta7 d_ta6 d_ta5 d_ta4 d_ta3 d_ta2 d_ta1 d_ta0 d_cmpm d_follow] [lta7 lta6 lta5 lta4 lta3 lta2 lta1 lta0 lcmpm lfollow] cal_out
rta7 lta7 ta7 1k
rta6 lta6 ta6 1k
rta5 lta5 ta5 1k
rta4 lta4 ta4 1k
rta3 lta3 ta3 1k
rta2 lta2 ta2 1k
rta1 lta1 ta1 1k
rta0 lta0 ta0 1k
rcmpm lcmpm cmpm 1k
rfollow lfollow follow 1k
.model cal_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"]
.model cal_inv d_inverter(rise_delay=1n fall_delay=1n)
.model cal_and d_and(rise_delay=1n fall_delay=1n)
.model cal_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n)

.control
set num_threads=1
tran 50n 260u 0 200n
meas tran follow_at when v(follow)=v(half) rise=1
let offset = v(out)-v(vbe)
meas tran residual avg offset from=220u to=260u
if follow_at < 100u
  echo "error: the follower closed before the search could end"
else
  let residual_mv = residual*1e3
  echo "residual_offset_mv = $&residual_mv"
end
.endc
.end
