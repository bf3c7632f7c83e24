* ----------------------------------------------------------------------------
* chip.inc                   Whole-circuit testbench surroundings
* ----------------------------------------------------------------------------
.include ../spice/honvga.spice
.include ../spice/vga.spice
.include sequencer_cosim.inc

* supplies through their package resistance
vvdd       vdd_src   0 {vdd}
rvdd       vdd_src   vdd 0.2
vvdd_logic logic_src 0 {vdd_logic}
rvdd_logic logic_src vdd_logic 0.2
vref       vref      0 {vdd}
iiref      vref      iref 100u

* 100 ohm differential source, tone of -30 dBm available from tone_ns on
* A deck can cut the tone into up to three bursts, each given by its start
* and length in periods from tone_ns. The defaults leave one burst that
* never ends. The sources in series start whole periods apart, so each one
* cancels or restores the tone exactly and in phase.
.param tone_ns=0
.param burst1_length=1e12
.param burst2_start=2e12 burst2_length=1e12
.param burst3_start=4e12 burst3_length=1e12
.param tone_v={sqrt(8*100*1e-3*10^(-30/10))}
vsp   sp      tone_p1 dc 0 sin(0 {tone_v/2}  28e9 {tone_ns*1e-9})
vsp_1 tone_p1 tone_p2 dc 0 sin(0 {-tone_v/2} 28e9 {tone_ns*1e-9 + burst1_length/28e9})
vsp_2 tone_p2 tone_p3 dc 0 sin(0 {tone_v/2}  28e9 {tone_ns*1e-9 + burst2_start/28e9})
vsp_3 tone_p3 tone_p4 dc 0 sin(0 {-tone_v/2} 28e9 {tone_ns*1e-9 + (burst2_start + burst2_length)/28e9})
vsp_4 tone_p4 tone_p5 dc 0 sin(0 {tone_v/2}  28e9 {tone_ns*1e-9 + burst3_start/28e9})
vsp_5 tone_p5 0       dc 0 sin(0 {-tone_v/2} 28e9 {tone_ns*1e-9 + (burst3_start + burst3_length)/28e9})
vsn   sn      tone_n1 dc 0 sin(0 {-tone_v/2} 28e9 {tone_ns*1e-9})
vsn_1 tone_n1 tone_n2 dc 0 sin(0 {tone_v/2}  28e9 {tone_ns*1e-9 + burst1_length/28e9})
vsn_2 tone_n2 tone_n3 dc 0 sin(0 {-tone_v/2} 28e9 {tone_ns*1e-9 + burst2_start/28e9})
vsn_3 tone_n3 tone_n4 dc 0 sin(0 {tone_v/2}  28e9 {tone_ns*1e-9 + (burst2_start + burst2_length)/28e9})
vsn_4 tone_n4 tone_n5 dc 0 sin(0 {-tone_v/2} 28e9 {tone_ns*1e-9 + burst3_start/28e9})
vsn_5 tone_n5 0       dc 0 sin(0 {tone_v/2}  28e9 {tone_ns*1e-9 + (burst3_start + burst3_length)/28e9})
rsp sp rf_in_p 50
rsn sn rf_in_n 50

* power amplifier input as the load
rload  rf_out_p rf_out_n 100
cloadp rf_out_p 0 30f
cloadn rf_out_n 0 30f

* logic pins through 100 ohm with 50 ps edges
* clk_pulses stops the clock after that many periods (0 runs it throughout).
.param clk_pulses=0
vclk clk_src 0 pulse(0 {vdd_logic} 1n 50p 50p 2.45n 5n {clk_pulses})
rclk clk_src clk 100
rrst rst_src rst_n 100
rpd  pd_src  pd    100
rs0  seg0_src seg0 100
rs1  seg1_src seg1 100
rs2  seg2_src seg2 100
rs3  seg3_src seg3 100
rfn  fine_src fine 100
rat  att_src  att  100

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd vdd_logic 0 iref clk rst_n pd seg0 seg1 seg2 seg3 fine att honvga
