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

* reset released at 2 ns, power-down from 38 to 97 ns, maximum gain
* pd falls 1 ns after a rising clock edge, as it did in the first circuit's
* runs, because the phase moves settle_ns by up to a clock period. The
* power-down current is the powerdown bench's, so power-down is held only
* as long as entry takes. The tone starts 28 ns after pd falls, 2 ns before
* the earliest unmute (30.2 ns at the five corners), because the tone is
* what costs time. The run ends 47 ns after pd falls, 11 ns after the
* slowest settling seen (36 ns at ss_cold), and the final gain is read over
* its last 5 ns. The post fails if the first window already carries the
* final gain. The corner of vpd at 125 ns is a breakpoint, so the step
* starts short with the tone.
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd_logic})
vpd  pd_src  0 pwl(0 0 38n 0 38.05n {vdd_logic} 97n {vdd_logic} 97.05n 0 125n 0)
vs0  seg0_src 0 {vdd_logic}
vs1  seg1_src 0 {vdd_logic}
vs2  seg2_src 0 {vdd_logic}
vs3  seg3_src 0 {vdd_logic}
vfn  fine_src 0 0
vat  att_src  0 {att ? vdd_logic : 0}
.param tone_ns=125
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
+ v(xdut.vl) v(xdut.xvga.cp) v(xdut.xvga.cn)
tran 10p 144n 0 1n
wrdata powerup.txt v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(pd) v(vdd) v(vdd_src) v(logic_src)
+ i(vvdd) i(vvdd_logic) i(vref)
+ v(xdut.bias_en_h) v(xdut.en_h0) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_h4)
+ v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3) v(xdut.so4)
+ v(xdut.sd0) v(xdut.sd1) v(xdut.sd2) v(xdut.sd3) v(xdut.sd4)
+ v(xdut.vl) v(xdut.xvga.cp) v(xdut.xvga.cn)
rusage time tranpoints
.endc
