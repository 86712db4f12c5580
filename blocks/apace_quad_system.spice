* apace-quad with calibration logic

.subckt apace_quad_system vcc vss vlogic iref yp yn xp xn outp outn clk rst_n done

* analog top
xanalog vcc vss vlogic iref yp yn xp xn outp outn cal xcal strobe
+ c0 c1 c2 c3 c4 c5 c6 d0 d1 d2 d3 d4 d5 d6 comp apace_quad

* wire loads from the logic to the shifters, about 100 um each
cwire_cal cal vss 10f
cwire_xcal xcal vss 10f
cwire_strobe strobe vss 10f
cwire_c0 c0 vss 10f
cwire_c1 c1 vss 10f
cwire_c2 c2 vss 10f
cwire_c3 c3 vss 10f
cwire_c4 c4 vss 10f
cwire_c5 c5 vss 10f
cwire_c6 c6 vss 10f
cwire_d0 d0 vss 10f
cwire_d1 d1 vss 10f
cwire_d2 d2 vss 10f
cwire_d3 d3 vss 10f
cwire_d4 d4 vss 10f
cwire_d5 d5 vss 10f
cwire_d6 d6 vss 10f
cwire_comp comp vss 10f
cwire_clk clk vss 20f
cwire_rst rst_n vss 20f

* logic inputs
abridge_in [%vd(comp vss) %vd(rst_n vss) %vd(clk vss)] [comp_d rst_n_d clk_d] logic_in
.model logic_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+ rise_delay=50p fall_delay=50p

* controller
* The first node of each list is the MSB of the wrapper's vector.
acontrol [comp_d rst_n_d clk_d]
+ [done_d strobe_d xcal_d cal_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] controller
.model controller d_cosim simulation="ivlng" delay=150p
+ sim_args=["$ROOT/build/rtl/calibration_logic.vvp"]

* logic outputs
* The high level is the corner's vlogic parameter, not the vlogic node,
* because dac_bridge levels are fixed when the model is read.
abridge_out [done_d strobe_d xcal_d cal_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [%vd(done vss) %vd(strobe vss) %vd(xcal vss) %vd(cal vss) %vd(d6 vss) %vd(d5 vss) %vd(d4 vss) %vd(d3 vss) %vd(d2 vss) %vd(d1 vss) %vd(d0 vss) %vd(c6 vss) %vd(c5 vss) %vd(c4 vss) %vd(c3 vss) %vd(c2 vss) %vd(c1 vss) %vd(c0 vss)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise=100p t_fall=100p

.ends apace_quad_system
