* sensorpatch_lna top level
.include dfb_core.spice
.include bias_gen.spice
.include trim_dac.spice
.include balance_comparator.spice

* analog part, also used alone by the small-signal benches with the code tied to the rails
.subckt lna_analog vdd vss rfin outp outn iref dfb_hold clk_cmp cmp d4 d3 d2 d1 d0 d4_b d3_b d2_b d1_b d0_b centre centre_b
xbias vdd vss iref vb_cg vb_cs vb_casc vb3 vb4 vb_dac trim_in bias_gen
xcore vdd vss rfin outp outn vb_cg vb_cs vb_casc vb3 vb4 dfb_hold dfb_core
xdac vdd vss vb_dac d4 d3 d2 d1 d0 d4_b d3_b d2_b d1_b d0_b centre centre_b trim_in trim_dac
xcmp vdd vss outp outn clk_cmp cmp balance_comparator
.ends lna_analog

* calibration search in Icarus through d_cosim, kit cells at every boundary

.subckt cal_logic vdd vss clk rst_n cmp trim4 trim3 trim2 trim1 trim0 trim4_b trim3_b trim2_b trim1_b trim0_b cal_done strobe dfb_hold

* input buffers
xbuf_clk clk_buf clk vdd vss sg13g2_buf_1
xbuf_rst rst_buf rst_n vdd vss sg13g2_buf_1
xbuf_cmp cmp_buf cmp vdd vss sg13g2_buf_1
xw_clk clk_buf vss cparasitic c=5f
xw_rst rst_buf vss cparasitic c=5f
xw_cmp cmp_buf vss cparasitic c=5f

* search
aadc [clk_buf rst_buf cmp_buf] [clk_d rst_d cmp_d] cal_logic_adc
asearch [rst_d cmp_d clk_d] [hold_d strobe_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d] cal_logic_search
adac [hold_d strobe_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d] [hold_a strobe_a done_a trim4_a trim3_a trim2_a trim1_a trim0_a] cal_logic_dac

* the dac bridge outputs are ideal sources, so each drives one kit cell input and nothing else.
* sim_args names the logic (build/logic/sar_cosim.vvp, made by make logic) under $ROOT, the
* project's root, which signoff fills in and ngspice does not, so a deck of one's own gives the
* path itself; without the file Icarus only logs that it cannot open it and the outputs stay low.
* Icarus runs once per ngspice process, so a deck runs one transient with the logic.
.model cal_logic_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model cal_logic_search d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/logic/sar_cosim.vvp"]
.model cal_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=20p t_fall=20p

* output buffers
xbuf_hold dfb_hold hold_a vdd vss sg13g2_buf_1
xbuf_strobe strobe strobe_a vdd vss sg13g2_buf_1
xbuf_done cal_done done_a vdd vss sg13g2_buf_1
xbuf_trim4 trim4 trim4_a vdd vss sg13g2_buf_2
xbuf_trim3 trim3 trim3_a vdd vss sg13g2_buf_2
xbuf_trim2 trim2 trim2_a vdd vss sg13g2_buf_2
xbuf_trim1 trim1 trim1_a vdd vss sg13g2_buf_2
xbuf_trim0 trim0 trim0_a vdd vss sg13g2_buf_2

* complements for the steering pairs
xinv_trim4 trim4_b trim4 vdd vss sg13g2_inv_1
xinv_trim3 trim3_b trim3 vdd vss sg13g2_inv_1
xinv_trim2 trim2_b trim2 vdd vss sg13g2_inv_1
xinv_trim1 trim1_b trim1 vdd vss sg13g2_inv_1
xinv_trim0 trim0_b trim0 vdd vss sg13g2_inv_1

.ends cal_logic

* whole circuit: analog part and the calibration logic
.subckt lna_top vdd vss rfin outp outn iref clk rst_n cal_done trim4 trim3 trim2 trim1 trim0
xana vdd vss rfin outp outn iref dfb_hold clk_cmp cmp trim4 trim3 trim2 trim1 trim0 trim4_b trim3_b trim2_b trim1_b trim0_b cal_done done_b lna_analog
xlogic vdd vss clk rst_n cmp trim4 trim3 trim2 trim1 trim0 trim4_b trim3_b trim2_b trim1_b trim0_b cal_done strobe dfb_hold cal_logic

* half unit steered to outn once the search is done
xinv_done done_b cal_done vdd vss sg13g2_inv_1
xw2 done_b vss cparasitic c=5f

* comparator clock: the high phase of clk while strobe is up, strobe moves on falling edges only
xbuf_clk clk_buf clk vdd vss sg13g2_buf_1
xand_strobe clk_cmp clk_buf strobe vdd vss sg13g2_and2_1
xw1 clk_cmp vss cparasitic c=10f
.ends lna_top
