* ----------------------------------------------------------------------------
* sequencer_cosim.inc        Sequencer RTL in d_cosim behind kit buffers
* ----------------------------------------------------------------------------
* The RTL runs in Icarus inside ngspice, because the kit-cell netlist at
* transistor level costs more than the rest of the chip at a 28 GHz time step.
* Its outputs drive kit buffers at transistor level, so the level shifters see
* a real cell's drive and edges.
.subckt sequencer clk rst_n pd seg0 seg1 seg2 seg3 fine att bias_en en0 en1 en2 en3 en4 fine_en att_en vdd_logic vss

* pins into the logic
abridge_in [clk rst_n pd seg0 seg1 seg2 seg3 fine att] [d_clk d_rst_n d_pd d_seg0 d_seg1 d_seg2 d_seg3 d_fine d_att] logic_in
* One threshold, because an unknown between two would make every clock edge
* two posedges in the Verilog.
.model logic_in adc_bridge(in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=20p fall_delay=20p)

* register-transfer model
asequencer [d_clk d_rst_n d_pd d_seg0 d_seg1 d_seg2 d_seg3 d_fine d_att] [d_bias_en d_en0 d_en1 d_en2 d_en3 d_en4 d_fine_en d_att_en] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" delay=150p sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]

* logic outputs with a cell's own edges
abridge_out [d_bias_en d_en0 d_en1 d_en2 d_en3 d_en4 d_fine_en d_att_en] [a_bias_en a_en0 a_en1 a_en2 a_en3 a_en4 a_fine_en a_att_en] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} t_rise=80p t_fall=80p)

* kit output buffers
xbuf_bias bias_en a_bias_en vdd_logic vss sg13g2_buf_1
xbuf_en0  en0     a_en0     vdd_logic vss sg13g2_buf_1
xbuf_en1  en1     a_en1     vdd_logic vss sg13g2_buf_1
xbuf_en2  en2     a_en2     vdd_logic vss sg13g2_buf_1
xbuf_en3  en3     a_en3     vdd_logic vss sg13g2_buf_1
xbuf_en4  en4     a_en4     vdd_logic vss sg13g2_buf_1
xbuf_fine fine_en a_fine_en vdd_logic vss sg13g2_buf_1
xbuf_att  att_en  a_att_en  vdd_logic vss sg13g2_buf_1
.ends sequencer
