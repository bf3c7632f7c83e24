Honvga powerup: power-down entry, power-down current and settling
* ----------------------------------------------------------------------------
* powerup.sp                 Whole circuit through power-down and back
* ----------------------------------------------------------------------------
.include chip.inc

* Gear's damping at 14 points a period took 4 dB off a small tone, so the
* tone benches integrate by the trapezoidal rule.
.options method=trap

* reset released at 2 ns, power-down from 38 to 72 ns, maximum gain
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd_logic})
vpd  pd_src  0 pwl(0 0 38n 0 38.05n {vdd_logic} 72n {vdd_logic} 72.05n 0)
vs0  seg0_src 0 {vdd_logic}
vs1  seg1_src 0 {vdd_logic}
vs2  seg2_src 0 {vdd_logic}
vs3  seg3_src 0 {vdd_logic}
.param tone_ns=69

.control
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(pd) v(vdd) v(vdd_src) v(logic_src)
+ i(vvdd) i(vvdd_logic) i(vref)
+ v(xdut.bias_en_h) v(xdut.en_h0) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_h4)
+ v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3) v(xdut.so4)
+ v(xdut.sd0) v(xdut.sd1) v(xdut.sd2) v(xdut.sd3) v(xdut.sd4)
+ v(xdut.vl) v(xdut.xvga.cp) v(xdut.xvga.cn)
tran 2p 135n 0 2.5p
wrdata powerup.txt v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(pd) v(vdd) v(vdd_src) v(logic_src)
+ i(vvdd) i(vvdd_logic) i(vref)
+ v(xdut.bias_en_h) v(xdut.en_h0) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_h4)
+ v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3) v(xdut.so4)
+ v(xdut.sd0) v(xdut.sd1) v(xdut.sd2) v(xdut.sd3) v(xdut.sd4)
+ v(xdut.vl) v(xdut.xvga.cp) v(xdut.xvga.cn)
rusage totcputime
.endc
