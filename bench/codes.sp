Honvga codes: transient gain steps through the five codes
* ----------------------------------------------------------------------------
* codes.sp                   Whole circuit, seg walked 1111 to 0000
* ----------------------------------------------------------------------------
.include chip.inc

* Gear's damping at 14 points a period took 4 dB off a small tone, so the
* tone benches integrate by the trapezoidal rule.
.options method=trap

* reset released at 2 ns, powered up, seg[3:0] 1111 0111 0011 0001 0000
* with a change every 15 ns from 45 ns on
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd_logic})
vpd  pd_src  0 0
vs3  seg3_src 0 pwl(0 {vdd_logic} 45n {vdd_logic} 45.05n 0)
vs2  seg2_src 0 pwl(0 {vdd_logic} 60n {vdd_logic} 60.05n 0)
vs1  seg1_src 0 pwl(0 {vdd_logic} 75n {vdd_logic} 75.05n 0)
vs0  seg0_src 0 pwl(0 {vdd_logic} 90n {vdd_logic} 90.05n 0)
.param tone_ns=38

.control
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(vdd)
+ v(seg0) v(seg1) v(seg2) v(seg3)
+ v(xdut.bias_en_h) v(xdut.en_h0) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_h4)
+ v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3) v(xdut.so4)
+ v(xdut.sd0) v(xdut.sd1) v(xdut.sd2) v(xdut.sd3) v(xdut.sd4)
+ v(xdut.vl)
tran 2p 120n 0 2.5p
wrdata codes.txt v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(vdd)
+ v(seg0) v(seg1) v(seg2) v(seg3)
+ v(xdut.bias_en_h) v(xdut.en_h0) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_h4)
+ v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3) v(xdut.so4)
+ v(xdut.sd0) v(xdut.sd1) v(xdut.sd2) v(xdut.sd3) v(xdut.sd4)
+ v(xdut.vl)
rusage totcputime
.endc
