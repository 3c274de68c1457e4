* Calibration FSM in d_cosim

.subckt calfsm rst_n clk32k cmp cal orst chop_en strobe t4 t3 t2 t1 t0 done range vdd vss

* input buffers
* A real gate on each input: the sources see CMOS input load and the bridges see full-swing edges.
* buf_1: smallest input load
xbuffer_rst_n rst_n_buffered rst_n vdd vss sg13g2_buf_1
xbuffer_clk32k clk32k_buffered clk32k vdd vss sg13g2_buf_1
xbuffer_cmp cmp_buffered cmp vdd vss sg13g2_buf_1

* input bridges
abridge_rst_n [%vd(rst_n_buffered vss)] [rst_n_digital] input_bridge
abridge_clk32k [%vd(clk32k_buffered vss)] [clk32k_digital] input_bridge
abridge_cmp [%vd(cmp_buffered vss)] [cmp_digital] input_bridge
* one threshold: the bridge never reports an unknown level
.model input_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

* FSM
* The model calfsm_cosim is defined in the deck, which holds the path to the compiled FSM.
* Port order is the module's: inputs, then outputs, vectors MSB first.
afsm [rst_n_digital clk32k_digital cmp_digital]
+ [cal_digital orst_digital chop_en_digital strobe_digital
+ t4_digital t3_digital t2_digital t1_digital t0_digital done_digital range_digital] calfsm_cosim

* output bridges
abridge_cal [cal_digital] [%vd(cal_bridged vss)] output_bridge
abridge_orst [orst_digital] [%vd(orst_bridged vss)] output_bridge
abridge_chop_en [chop_en_digital] [%vd(chop_en_bridged vss)] output_bridge
abridge_strobe [strobe_digital] [%vd(strobe_bridged vss)] output_bridge
abridge_t4 [t4_digital] [%vd(t4_bridged vss)] output_bridge
abridge_t3 [t3_digital] [%vd(t3_bridged vss)] output_bridge
abridge_t2 [t2_digital] [%vd(t2_bridged vss)] output_bridge
abridge_t1 [t1_digital] [%vd(t1_bridged vss)] output_bridge
abridge_t0 [t0_digital] [%vd(t0_bridged vss)] output_bridge
abridge_done [done_digital] [%vd(done_bridged vss)] output_bridge
abridge_range [range_digital] [%vd(range_bridged vss)] output_bridge
* high level follows the deck's supply parameter
* 20 ns edges: with 1 ns bridge edges the transient stalled at an FSM output event on one mismatch
* sample; the buffers below give the lines their real edges
.model output_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20n t_fall=20n)

* output buffers
* buf_2 on the three lines that fan out to many switch gates, buf_1 elsewhere
xbuffer_cal cal cal_bridged vdd vss sg13g2_buf_2
xbuffer_orst orst orst_bridged vdd vss sg13g2_buf_2
xbuffer_chop_en chop_en chop_en_bridged vdd vss sg13g2_buf_2
xbuffer_strobe strobe strobe_bridged vdd vss sg13g2_buf_1
xbuffer_t4 t4 t4_bridged vdd vss sg13g2_buf_1
xbuffer_t3 t3 t3_bridged vdd vss sg13g2_buf_1
xbuffer_t2 t2 t2_bridged vdd vss sg13g2_buf_1
xbuffer_t1 t1 t1_bridged vdd vss sg13g2_buf_1
xbuffer_t0 t0 t0_bridged vdd vss sg13g2_buf_1
xbuffer_done done done_bridged vdd vss sg13g2_buf_1
xbuffer_range range range_bridged vdd vss sg13g2_buf_1

.ends calfsm
