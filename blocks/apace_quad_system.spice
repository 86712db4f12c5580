* apace-quad with calibration logic

.subckt apace_quad_system vcc vss vlogic iref yp yn xp xn outp outn clk rst_n done

* analog top
xanalog vcc vss vlogic iref yp yn xp xn outp outn cal strobe
+ code0 code1 code2 code3 code4 code5 code6 comp apace_quad

* wire loads from the logic to the shifters, about 100 um each
cwire_cal cal vss 10f
cwire_strobe strobe vss 10f
cwire_code0 code0 vss 10f
cwire_code1 code1 vss 10f
cwire_code2 code2 vss 10f
cwire_code3 code3 vss 10f
cwire_code4 code4 vss 10f
cwire_code5 code5 vss 10f
cwire_code6 code6 vss 10f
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
+ [done_d strobe_d cal_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] controller
.model controller d_cosim simulation="ivlng" delay=150p
+ sim_args=["$ROOT/build/rtl/calibration_logic.vvp"]

* logic outputs
* The high level is the corner's vlogic parameter, not the vlogic node,
* because dac_bridge levels are fixed when the model is read.
abridge_out [done_d strobe_d cal_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [%vd(done vss) %vd(strobe vss) %vd(cal vss) %vd(code6 vss) %vd(code5 vss)
+ %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise=100p t_fall=100p

.ends apace_quad_system
