Honvga powerup: power-down entry, power-down current and settling
* ----------------------------------------------------------------------------
* powerup.sp                 Whole circuit through power-down and back
* ----------------------------------------------------------------------------
.include chip.inc

* Gear's damping at 14 points a period took 4 dB off a small tone, so the
* tone benches integrate by the trapezoidal rule. At trtol=2 the truncation
* error holds the step to the tone while it runs and frees it elsewhere. KLU
* is set here and not for the whole project, because it breaks .noise.
.options method=trap trtol=2 klu

* reset released at 2 ns, power-down from 38 to 637 ns, maximum gain
* The supply current still falls by a few percent in 10 ns at 170 ns after
* the clamps act, and by 10% from one 40 ns half of the pd_current window to
* the next after a 400 ns hold at ss_cold. The step is long while no tone
* runs, so power-down is held for 600 ns. pd falls 1 ns after a rising clock
* edge, as it did in the first circuit's runs, because the phase moves
* settle_ns by up to a clock period.
* The tone starts 23 ns after pd falls, about 7 ns before en_h0 unmutes the
* output (30.2 to 31.3 ns after pd falls at the five corners), because the
* tone is what costs time. The post fails if the first window already carries
* the final gain. The corner of vpd at 660 ns is a breakpoint, so the step
* starts short with the tone.
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd_logic})
vpd  pd_src  0 pwl(0 0 38n 0 38.05n {vdd_logic} 637n {vdd_logic} 637.05n 0 660n 0)
vs0  seg0_src 0 {vdd_logic}
vs1  seg1_src 0 {vdd_logic}
vs2  seg2_src 0 {vdd_logic}
vs3  seg3_src 0 {vdd_logic}
.param tone_ns=660

.control
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(pd) v(vdd) v(vdd_src) v(logic_src)
+ i(vvdd) i(vvdd_logic) i(vref)
+ v(xdut.bias_en_h) v(xdut.en_h0) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_h4)
+ v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3) v(xdut.so4)
+ v(xdut.sd0) v(xdut.sd1) v(xdut.sd2) v(xdut.sd3) v(xdut.sd4)
+ v(xdut.vl) v(xdut.xvga.cp) v(xdut.xvga.cn)
tran 10p 689n 0 1n
wrdata powerup.txt v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(pd) v(vdd) v(vdd_src) v(logic_src)
+ i(vvdd) i(vvdd_logic) i(vref)
+ v(xdut.bias_en_h) v(xdut.en_h0) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_h4)
+ v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3) v(xdut.so4)
+ v(xdut.sd0) v(xdut.sd1) v(xdut.sd2) v(xdut.sd3) v(xdut.sd4)
+ v(xdut.vl) v(xdut.xvga.cp) v(xdut.xvga.cn)
rusage time tranpoints
.endc
