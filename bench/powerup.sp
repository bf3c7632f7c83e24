Honvga powerup: power-down entry and settling after release
* ----------------------------------------------------------------------------
* powerup.sp                 Whole circuit through power-down and back
* ----------------------------------------------------------------------------
.include chip.inc

* Gear's damping at 14 points a period took 4 dB off a small tone, so the
* tone benches integrate by the trapezoidal rule. At trtol=2 the truncation
* error holds the step to the tone while it runs and frees it elsewhere. KLU
* is set here and not for the whole project, because it breaks .noise.
* The input's tuning inductor carries no DC, so its flux tolerance is set by
* chgtol, and at the default it held the step near 1 ps and took 72% more
* points. chgtol=1e-13 gives the step and the tone error that the circuit
* had before that inductor.
.options method=trap trtol=2 klu chgtol=1e-13

* The run starts from the power-down operating point, with pd high and the
* reset pulsed, as a power-down of any length leaves the circuit. The post
* fails unless the attenuator's network holds still until pd falls.
* pd falls 0.3 ns after a rising clock edge, the latest phase at which the
* synchroniser waits a whole period. The tone comes in three bursts after pd
* falls: the settling burst from 28 ns, 2 ns before the earliest unmute, to
* 65 ns, the final gain from 95 to 101 ns, once vl's 20 ns recovery has left
* less than 0.03 dB, and the steady state from 400 to 406 ns. The post holds
* the final gain to the steady state. pd rises after the last burst, for the
* array's reverse Vbe at power-down entry. The corners of vpd at each
* burst's start are breakpoints, so the step starts short with the tone.
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd_logic})
vpd  pd_src  0 pwl(0 {vdd_logic} 11.3n {vdd_logic} 11.35n 0 39.3n 0 106.3n 0 411.3n 0 418n 0 418.05n {vdd_logic})
vs0  seg0_src 0 {vdd_logic}
vs1  seg1_src 0 {vdd_logic}
vs2  seg2_src 0 {vdd_logic}
vs3  seg3_src 0 {vdd_logic}
vfn  fine_src 0 0
vat  att_src  0 {att ? vdd_logic : 0}
.param tone_ns=39.3
.param burst1_length=1036 burst2_start=1876 burst2_length=168 burst3_start=10416 burst3_length=168
* att = 1 powers up with the attenuator in (make powerup-att)
.param att=0

.control
* ngspice lowers trtol to 1 in any deck with XSPICE devices (the
* sequencer's d_cosim and its bridges) unless xtrtol is set.
set xtrtol=2
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(pd) v(vdd) v(vdd_src) v(logic_src)
+ i(vvdd) i(vvdd_logic) i(vref)
+ v(xdut.bias_en_h) v(xdut.en_h0) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_h4)
+ v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3) v(xdut.so4)
+ v(xdut.sd0) v(xdut.sd1) v(xdut.sd2) v(xdut.sd3) v(xdut.sd4)
+ v(xdut.vl) v(xdut.xvga.cp) v(xdut.xvga.cn) v(xdut.xatt.mid_p) v(xdut.xatt.mid_n)
tran 10p 470n 0 1n
wrdata powerup.txt v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(pd) v(vdd) v(vdd_src) v(logic_src)
+ i(vvdd) i(vvdd_logic) i(vref)
+ v(xdut.bias_en_h) v(xdut.en_h0) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_h4)
+ v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3) v(xdut.so4)
+ v(xdut.sd0) v(xdut.sd1) v(xdut.sd2) v(xdut.sd3) v(xdut.sd4)
+ v(xdut.vl) v(xdut.xvga.cp) v(xdut.xvga.cn) v(xdut.xatt.mid_p) v(xdut.xatt.mid_n)
rusage time tranpoints
.endc
