* jactap macro: analog blocks with the calibration logic co-simulated in Icarus

.subckt jactap RFIN_P RFIN_N RFOUT_P RFOUT_N VPA V12 VSS IREF CLK EN MODE READY ERR

xanalog RFIN_P RFIN_N RFOUT_P RFOUT_N VPA V12 VSS IREF
+ hp_on hp_off lp_on lp_off hold_hp hold_lp sense_on strobe
+ code_hp5 code_hp4 code_hp3 code_hp2 code_hp1 code_hp0 half_hp
+ code_lp5 code_lp4 code_lp3 code_lp2 code_lp1 code_lp0 half_lp cmp bypass_hp bypass_lp jactap_analog

* input buffers
xbuf_clk clk_b CLK V12 VSS sg13g2_buf_1
xbuf_en en_b EN V12 VSS sg13g2_buf_1
xbuf_mode mode_b MODE V12 VSS sg13g2_buf_1
xbuf_cmp cmp_b cmp V12 VSS sg13g2_buf_1

* threshold at half the rail, so that each edge reaches the logic once
aadc [clk_b en_b mode_b cmp_b] [clk_d en_d mode_d cmp_d] logic_in
.model logic_in adc_bridge in_low={v12/2} in_high={v12/2} rise_delay=50p fall_delay=50p

actl [clk_d en_d mode_d cmp_d]
+ [ready_d err_d hp_on_d hp_off_d lp_on_d lp_off_d hold_hp_d hold_lp_d sense_on_d strobe_d
+ half_hp_d code_hp5_d code_hp4_d code_hp3_d code_hp2_d code_hp1_d code_hp0_d
+ half_lp_d code_lp5_d code_lp4_d code_lp3_d code_lp2_d code_lp1_d code_lp0_d bypass_hp_d bypass_lp_d] cal_ctrl_model
.model cal_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_ctrl_cosim.vvp"]

adac [ready_d err_d hp_on_d hp_off_d lp_on_d lp_off_d hold_hp_d hold_lp_d sense_on_d strobe_d
+ half_hp_d code_hp5_d code_hp4_d code_hp3_d code_hp2_d code_hp1_d code_hp0_d
+ half_lp_d code_lp5_d code_lp4_d code_lp3_d code_lp2_d code_lp1_d code_lp0_d bypass_hp_d bypass_lp_d]
+ [ready_a err_a hp_on_a hp_off_a lp_on_a lp_off_a hold_hp_a hold_lp_a sense_on_a strobe_a
+ half_hp_a code_hp5_a code_hp4_a code_hp3_a code_hp2_a code_hp1_a code_hp0_a
+ half_lp_a code_lp5_a code_lp4_a code_lp3_a code_lp2_a code_lp1_a code_lp0_a bypass_hp_a bypass_lp_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={v12} out_undef={v12/2} t_rise=200p t_fall=200p

* output buffers: no bridge drives an analog node
xbuf_ready READY ready_a V12 VSS sg13g2_buf_1
xbuf_err ERR err_a V12 VSS sg13g2_buf_1
xbuf_hp_on hp_on hp_on_a V12 VSS sg13g2_buf_1
xbuf_hp_off hp_off hp_off_a V12 VSS sg13g2_buf_1
xbuf_lp_on lp_on lp_on_a V12 VSS sg13g2_buf_1
xbuf_lp_off lp_off lp_off_a V12 VSS sg13g2_buf_1
xbuf_hold_hp hold_hp hold_hp_a V12 VSS sg13g2_buf_1
xbuf_hold_lp hold_lp hold_lp_a V12 VSS sg13g2_buf_1
xbuf_sense_on sense_on sense_on_a V12 VSS sg13g2_buf_1
xbuf_strobe strobe strobe_a V12 VSS sg13g2_buf_1
xbuf_half_hp half_hp half_hp_a V12 VSS sg13g2_buf_1
xbuf_code_hp5 code_hp5 code_hp5_a V12 VSS sg13g2_buf_1
xbuf_code_hp4 code_hp4 code_hp4_a V12 VSS sg13g2_buf_1
xbuf_code_hp3 code_hp3 code_hp3_a V12 VSS sg13g2_buf_1
xbuf_code_hp2 code_hp2 code_hp2_a V12 VSS sg13g2_buf_1
xbuf_code_hp1 code_hp1 code_hp1_a V12 VSS sg13g2_buf_1
xbuf_code_hp0 code_hp0 code_hp0_a V12 VSS sg13g2_buf_1
xbuf_half_lp half_lp half_lp_a V12 VSS sg13g2_buf_1
xbuf_code_lp5 code_lp5 code_lp5_a V12 VSS sg13g2_buf_1
xbuf_code_lp4 code_lp4 code_lp4_a V12 VSS sg13g2_buf_1
xbuf_code_lp3 code_lp3 code_lp3_a V12 VSS sg13g2_buf_1
xbuf_code_lp2 code_lp2 code_lp2_a V12 VSS sg13g2_buf_1
xbuf_code_lp1 code_lp1 code_lp1_a V12 VSS sg13g2_buf_1
xbuf_code_lp0 code_lp0 code_lp0_a V12 VSS sg13g2_buf_1
xbuf_bypass_hp bypass_hp bypass_hp_a V12 VSS sg13g2_buf_1
xbuf_bypass_lp bypass_lp bypass_lp_a V12 VSS sg13g2_buf_1

.ends jactap
