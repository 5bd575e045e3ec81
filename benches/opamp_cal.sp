lysen-trip op-amp calibration: search by cal_fsm with the switch's load, then the residual held by a servo at each output level
.param t_por=20u
.param t_arm=200u
.param t_bias_step=215u
.param t_swap_back=265u
.param t_compare_step=355u
.param t_end=425u
.param step_level=20m
.param servo_gain=0.1

* supply
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 10

* core current from a replica of r_bias at delta V_BE of 1:8
bdelta delta 0 v=8.617333e-5*(temper+273.15)*ln(8)
vcore delta rb0 0
xrb1 rb0 rb1 0 sky130_fd_pr__res_high_po_0p35 l=13.3
xrb2 rb1 rb2 0 sky130_fd_pr__res_high_po_0p35 l=13.3
xrb3 rb2 rb3 0 sky130_fd_pr__res_high_po_0p35 l=13.3
xrb4 rb3 0 0 sky130_fd_pr__res_high_po_0p35 l=13.3

* cascode bias and the core's VG level, which stands in for the other op-amp on its output pin
fcopy vdd copy vcore 0.25
xcopy copy copy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink1 vc copy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 vc copy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode1 cascode_mid vc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode2 vc vc cascode_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
fcore vgref 0 vcore 1
xref1 ref1 vgref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref2 ref2 vgref ref1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref3 ref3 vgref ref2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref4 ref4 vgref ref3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref5 ref5 vgref ref4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref6 ref6 vgref ref5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref7 ref7 vgref ref6 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref8 ref8 vgref ref7 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref9 ref9 vgref ref8 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref10 ref_mid vgref ref9 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
xref_cas vgref vc ref_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
rref vgref bout 10k
cvc vc 0 200f

* PNP-held common mode
bpnp vdd vbe i=1u*(temper+273.15)/300.15
xpnp 0 0 vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
cvbe vbe 0 60f

* op-amp A in the swap, B's pins on the bench
xop ainp vbe aout ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0 cmpm vg vc vdd 0 opamp
xswap vbe vr vg vptat ainp aout binp bout cmpo seat seatb cal calb vdd 0 swap
xcmp1 cmpo 0 0 vdd vdd cmpo_b sky130_fd_sc_hd__inv_1
xcmp2 cmpo_b 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_1

* gates of the core, the other op-amp and the DAC on VG, about 4.4 pF
xvgload vg vdd sky130_fd_pr__cap_mim_m3_1 w=46 l=46

* estimated wire loads
cw_vg vg 0 120f
cw_vr vr 0 30f
cw_vptat vptat 0 40f
cw_ainp ainp 0 20f
cw_binp binp 0 20f
cw_aout aout 0 20f
cw_bout bout 0 20f
cw_cmpo cmpo 0 30f

* servo on the input, off during the search
* The servo is proportional, with a gain of 0.1 and a 1 us pole at its output. Without the pole it rang
* at ss_cold in the comparing position, as the follower did, because the op-amp keeps some gain far above
* its own crossing.
vstep step 0 pwl(0 0 {t_bias_step} 0 {t_bias_step+1n} {step_level} {t_swap_back} {step_level} {t_swap_back+1n} 0 {t_compare_step} 0 {t_compare_step+1n} {step_level})
bbias biasing 0 v=v(seat) > {vdd/2} ? 1 : 0
bcompare comparing 0 v=(v(arm) > {vdd/2} && v(seat) < {vdd/2} && v(cal) < {vdd/2}) ? 1 : 0
berror error 0 v=v(biasing)*(v(bout) + v(step) - v(aout)) + v(comparing)*(v(threshold) + v(correction) + v(step) - v(aout))
bservo_vr servo_vr 0 v=v(vbe) + v(biasing)*{servo_gain}*v(error)
bservo_vptat servo_vptat 0 v=v(vbe) + v(comparing)*{servo_gain}*v(error)
rservo_vr servo_vr vr 10k
rservo_vptat servo_vptat vptat 10k
cservo_vr vr 0 100p
cservo_vptat vptat 0 100p

* threshold of the first CMPO inverter
* The level starts from a replica inverter and is then trimmed slowly until the CMPO inverter's own output
* equals its input. The inverter's gain stays out of the fast loop, where it made the loop ring at ss_cold.
vsupply_replica supply_replica 0 {vdd}
xreplica threshold 0 0 supply_replica supply_replica threshold sky130_fd_sc_hd__inv_1
bcorrect 0 correction i=v(comparing)*(v(step) < {step_level/2} ? 1 : 0)*5e-6*(v(cmpo_b) - v(cmpo)) - (1 - v(comparing))*1e-3*v(correction)
ccorrect correction 0 1n

* clock and power-on reset through their own resistances
vclock clk_s 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclock clk_s clk 1k
vpor por_s 0 pwl(0 0 {t_por} 0 {t_por+20n} {vdd})
rpor por_s por 1k
varm arm 0 pwl(0 0 {t_arm} 0 {t_arm+20n} {vdd})

* search logic
* The search ends at 165 us. The op-amp then biases, while the search would take the other
* op-amp, and compares from t_swap_back on. The comparing servo is armed from t_arm only.
acal_in [cmp por clk] [d_cmp d_por d_clk] cal_in
afsm [d_cmp d_por d_clk] [d_tb7 d_tb6 d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0 d_ta7 d_ta6 d_ta5 d_ta4 d_ta3 d_ta2 d_ta1 d_ta0 d_rdy d_cal d_seat] cal_logic
aseat_b d_seat d_seat_b cal_inv
acal_b d_cal d_cal_b cal_inv
acmpm [d_cal d_seat_b] d_cmpm cal_and
acal_out [d_ta7 d_ta6 d_ta5 d_ta4 d_ta3 d_ta2 d_ta1 d_ta0 d_cmpm d_seat d_seat_b d_cal d_cal_b] [lta7 lta6 lta5 lta4 lta3 lta2 lta1 lta0 lcmpm lseat lseatb lcal lcalb] cal_out
rta7 lta7 ta7 1k
rta6 lta6 ta6 1k
rta5 lta5 ta5 1k
rta4 lta4 ta4 1k
rta3 lta3 ta3 1k
rta2 lta2 ta2 1k
rta1 lta1 ta1 1k
rta0 lta0 ta0 1k
rcmpm lcmpm cmpm 1k
rseat lseat seat 1k
rseatb lseatb seatb 1k
rcal lcal cal 1k
rcalb lcalb calb 1k
cw_cmpm cmpm 0 20f
cw_seat seat 0 30f
cw_seatb seatb 0 30f
cw_cal cal 0 30f
cw_calb calb 0 30f
.model cal_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"]
.model cal_inv d_inverter(rise_delay=1n fall_delay=1n)
.model cal_and d_and(rise_delay=1n fall_delay=1n)
.model cal_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n)

.tran 50n {t_end} 0 1u

.control
set num_threads=1
save vbe ainp aout vg bout cmpo cmpo_b threshold seat lta7 lta6 lta5 lta4 lta3 lta2 lta1 lta0
run
let half = @vsupply[dc]/2
let input = v(vbe) - v(ainp)

* search end and the code it left
meas tran search_end when v(seat)=$&half rise=1
if search_end > 170u
  echo "error: the search did not end before the biasing position"
  quit 1
end
meas tran bit7 find v(lta7) at=190u
meas tran bit6 find v(lta6) at=190u
meas tran bit5 find v(lta5) at=190u
meas tran bit4 find v(lta4) at=190u
meas tran bit3 find v(lta3) at=190u
meas tran bit2 find v(lta2) at=190u
meas tran bit1 find v(lta1) at=190u
meas tran bit0 find v(lta0) at=190u
let code = 128*(bit7 gt half) + 64*(bit6 gt half) + 32*(bit5 gt half) + 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let signed_code = (1 - 2*(bit7 gt half))*(code - 128*(bit7 gt half))

* biasing: OUT on VG at the core's level, then one step up
meas tran bias_input avg input from=209u to=214u
meas tran bias_out avg v(aout) from=209u to=214u
meas tran bias_target avg v(bout) from=209u to=214u
meas tran bias_input_step avg input from=259u to=264u
meas tran bias_out_step avg v(aout) from=259u to=264u

* comparing: OUT at the first CMPO inverter's threshold, then one step up
meas tran compare_input avg input from=349u to=354u
meas tran compare_out avg v(aout) from=349u to=354u
meas tran compare_threshold avg v(cmpo_b) from=349u to=354u
meas tran replica_threshold avg v(threshold) from=349u to=354u
meas tran compare_input_step avg input from=419u to=424u
meas tran compare_out_step avg v(aout) from=419u to=424u

let bias_mv = bias_input*1000
let compare_mv = compare_input*1000
let gain_bias = 20*log10(abs((bias_out_step - bias_out)/(bias_input_step - bias_input)))
let gain_compare = 20*log10(abs((compare_out_step - compare_out)/(compare_input_step - compare_input)))
let bias_miss_mv = (bias_out - bias_target)*1000
let compare_split_mv = (compare_out - compare_threshold)*1000
let residual_mv = bias_mv
if abs(compare_mv) > abs(bias_mv)
  let residual_mv = compare_mv
end

echo "final_code = $&code"
echo "final_signed_code = $&signed_code"
echo "bias_level_v = $&bias_out"
echo "bias_level_miss_mv = $&bias_miss_mv"
echo "compare_level_v = $&compare_out"
echo "compare_inverter_split_mv = $&compare_split_mv"
let replica_offset_mv = (compare_out - replica_threshold)*1000
echo "compare_level_from_replica_mv = $&replica_offset_mv"
echo "residual_bias_mv = $&bias_mv"
echo "residual_compare_mv = $&compare_mv"
echo "gain_bias_db = $&gain_bias"
echo "gain_compare_db = $&gain_compare"
if abs(bias_miss_mv) > 200 or abs(compare_split_mv) > 100
  echo "error: the servo did not hold OUT at its level"
  quit 1
end
echo "residual_offset_mv = $&residual_mv"
.endc
.end
