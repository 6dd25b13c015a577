* ----------------------------------------------------------------------------
* linosa.spice : LINOSA channel top level
* ----------------------------------------------------------------------------
.include wires.spice

.subckt linosa VDD VSS CLK RST_N TEST SINGLE_STEP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ EXC INP INN OUTP OUTN VALID

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* The RTL runs in Icarus through d_cosim. Its vectors are one input and one
* output bus, most significant bit first. The pins reach the RTL through
* bridges alone, because the flip-flops that receive them are in the RTL and
* nothing analog hangs on them.
aseq_in [CLK RST_N TEST SINGLE_STEP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0]
+ [d_clk d_rstn d_test d_step d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] seq_receive
aseq [d_clk d_rstn d_test d_step d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [d_rst d_ph1 d_ph1n d_ph2 d_exc d_tp3 d_tp2 d_tp1 d_tp0 d_tn3 d_tn2 d_tn1 d_tn0 d_testp d_testn d_valid] seq_rtl
aseq_out [d_rst d_ph1 d_ph1n d_ph2 d_exc d_tp3 d_tp2 d_tp1 d_tp0 d_tn3 d_tn2 d_tn1 d_tn0 d_testp d_testn d_valid]
+ [a_rst a_ph1 a_ph1n a_ph2 a_exc a_tp3 a_tp2 a_tp1 a_tp0 a_tn3 a_tn2 a_tn1 a_tn0 a_testp a_testn a_valid] seq_drive

* Clock-to-output of a register and the edges of a cell output, set here
* because the bridges default to 1 ns.
.model seq_receive adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model seq_rtl     d_cosim    simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p
.model seq_drive   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* ----------------------------------------------------------------------------
* Control buffers
* ----------------------------------------------------------------------------
xbuf_rst   rst   a_rst   VDD VSS sg13g2_buf_2
xbuf_ph1   ph1   a_ph1   VDD VSS sg13g2_buf_2
xbuf_ph1n  ph1n  a_ph1n  VDD VSS sg13g2_buf_2
xbuf_ph2   ph2   a_ph2   VDD VSS sg13g2_buf_2
xbuf_exc   exc_en a_exc  VDD VSS sg13g2_buf_2
xbuf_tp3   trimp3 a_tp3  VDD VSS sg13g2_buf_1
xbuf_tp2   trimp2 a_tp2  VDD VSS sg13g2_buf_1
xbuf_tp1   trimp1 a_tp1  VDD VSS sg13g2_buf_1
xbuf_tp0   trimp0 a_tp0  VDD VSS sg13g2_buf_1
xbuf_tn3   trimn3 a_tn3  VDD VSS sg13g2_buf_1
xbuf_tn2   trimn2 a_tn2  VDD VSS sg13g2_buf_1
xbuf_tn1   trimn1 a_tn1  VDD VSS sg13g2_buf_1
xbuf_tn0   trimn0 a_tn0  VDD VSS sg13g2_buf_1
xbuf_testp testp a_testp VDD VSS sg13g2_buf_1
xbuf_testn testn a_testn VDD VSS sg13g2_buf_1
xbuf_valid VALID a_valid VDD VSS sg13g2_buf_2

* ----------------------------------------------------------------------------
* Analog cells
* ----------------------------------------------------------------------------
xbias  VDD VSS vbp vbpc vbn vbnc vcmi vcmo bias
xota   VDD VSS bp bn OUTP OUTN cmc vbp vbpc vbn vbnc ota
xcmfb  VDD VSS OUTP OUTN cmc INP INN vcmi vcmo vbn vbp ph1 ph2 rst cmfb
xosa   VDD VSS INP INN bp bn OUTP OUTN vcmi vcmo rst ph1 ph1n ph2 osa
xcap   VDD VSS INP INN EXC exc_en trimp3 trimp2 trimp1 trimp0 trimn3 trimn2 trimn1 trimn0
+      testp testn caparray

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------
xwires VSS INP INN bp bn OUTP OUTN cmc vcmi vcmo rst ph1 ph1n ph2 exc_en linosa_wires
.ends linosa
