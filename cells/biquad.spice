* biquad: wrapsafe biquad top level, core with its calibration logic
.subckt biquad vin vout vcm clk rst_n cal_done cal_err trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* Analog core
xcore vin vout vcm t0 t1 t2 t3 t4 t5 in_on q_on neg_on cmp_en kick cmp vdd vss biquad_core

* Input cells
xin_clk clk_b clk vdd vss sg13g2_buf_1
xin_rst rst_b rst_n vdd vss sg13g2_buf_1

* Analog to logic
* One threshold at vdd/2 and no unknown band, because an X on clk would count
* as a rising edge in the logic. The kit cells ahead of the bridge carry the
* real delay, so the bridge adds only 10 ps.
abridge_in [clk_b rst_b cmp] [clk_d rst_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Calibration logic
* Icarus opens biquad_cal.vvp in the folder that ngspice was started in, so a
* deck links the compiled logic there before its first analysis. The 300 ps
* delay stands for the clock-to-output time of the flops.
alogic [clk_d rst_d cmp_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d in_on_d q_on_d neg_on_d cmp_en_d kick_d done_d err_d]
+ biquad_cal_logic
.model biquad_cal_logic d_cosim simulation="ivlng" sim_args=["biquad_cal.vvp"] delay=300p

* Logic to analog
* 100 ps edges are what a kit cell sees from a neighbouring cell.
abridge_out [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d in_on_d q_on_d neg_on_d cmp_en_d kick_d done_d err_d]
+ [l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_in_on l_q_on l_neg_on l_cmp_en l_kick l_done l_err]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Output cells to the core
xout_t0 t0 l_trim0 vdd vss sg13g2_buf_1
xout_t1 t1 l_trim1 vdd vss sg13g2_buf_1
xout_t2 t2 l_trim2 vdd vss sg13g2_buf_1
xout_t3 t3 l_trim3 vdd vss sg13g2_buf_1
xout_t4 t4 l_trim4 vdd vss sg13g2_buf_1
xout_t5 t5 l_trim5 vdd vss sg13g2_buf_1
xout_in in_on l_in_on vdd vss sg13g2_buf_1
xout_q q_on l_q_on vdd vss sg13g2_buf_1
xout_neg neg_on l_neg_on vdd vss sg13g2_buf_1
xout_cmp cmp_en l_cmp_en vdd vss sg13g2_buf_1
xout_kick kick l_kick vdd vss sg13g2_buf_1

* Output cells to the pins
xpin_t0 trim0 l_trim0 vdd vss sg13g2_buf_1
xpin_t1 trim1 l_trim1 vdd vss sg13g2_buf_1
xpin_t2 trim2 l_trim2 vdd vss sg13g2_buf_1
xpin_t3 trim3 l_trim3 vdd vss sg13g2_buf_1
xpin_t4 trim4 l_trim4 vdd vss sg13g2_buf_1
xpin_t5 trim5 l_trim5 vdd vss sg13g2_buf_1
xpin_done cal_done l_done vdd vss sg13g2_buf_1
xpin_err cal_err l_err vdd vss sg13g2_buf_1

* Wire load estimates
cw_clk clk_b vss 5f
cw_rst rst_b vss 5f
cw_cmp cmp vss 5f
cw_t0 t0 vss 10f
cw_t1 t1 vss 10f
cw_t2 t2 vss 10f
cw_t3 t3 vss 10f
cw_t4 t4 vss 10f
cw_t5 t5 vss 10f
cw_in in_on vss 10f
cw_q q_on vss 10f
cw_neg neg_on vss 10f
cw_cen cmp_en vss 10f
cw_kick kick vss 10f
.ends biquad
