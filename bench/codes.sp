Honvga codes: transient gain steps through the five codes
* ----------------------------------------------------------------------------
* codes.sp                   Whole circuit, seg walked 1111 to 0000
* ----------------------------------------------------------------------------
.include chip.inc

* Gear's damping at 14 points a period took 4 dB off a small tone, so the
* tone benches integrate by the trapezoidal rule. At trtol=2 the truncation
* error holds the step to the tone while it runs and frees it elsewhere. KLU
* is set here and not for the whole project, because it breaks .noise.
* The input's tuning inductor carries no DC, so its flux tolerance is set by
* chgtol, and at the default it held the step near 1 ps and took 68% more
* points. chgtol=1e-13 gives the step and the tone error that the circuit
* had before that inductor.
.options method=trap trtol=2 klu chgtol=1e-13

* reset released at 2 ns, powered up, seg[3:0] 1111 0111 0011 0001 0000
* with a change every 10 ns from 45 ns on
* Two clock cycles a code is the fastest that the sequencer accepts, because
* it takes seg only after two equal synchronised samples. The lines follow
* each seg edge by 22 to 23.5 ns, with the phase of the clock.
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd_logic})
vs3  seg3_src 0 pwl(0 {vdd_logic} 45n {vdd_logic} 45.05n 0)
vs2  seg2_src 0 pwl(0 {vdd_logic} 55n {vdd_logic} 55.05n 0)
vs1  seg1_src 0 pwl(0 {vdd_logic} 65n {vdd_logic} 65.05n 0)
vs0  seg0_src 0 pwl(0 {vdd_logic} 75n {vdd_logic} 75.05n 0)
vfn  fine_src 0 0
vat  att_src  0 0

* tone from 62 ns, 2 ns ahead of the first gain window, because the load
* takes about 0.3 ns to ring up
* The corner of vpd at 62 ns is a breakpoint, so the step starts short with
* the tone.
vpd  pd_src  0 pwl(0 0 62n 0)
.param tone_ns=62

.control
* ngspice lowers trtol to 1 in any deck with XSPICE devices (the
* sequencer's d_cosim and its bridges) unless xtrtol is set.
set xtrtol=2
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(vdd)
+ v(seg0) v(seg1) v(seg2) v(seg3)
+ v(xdut.bias_en_h) v(xdut.en_h0) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_h4)
+ v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3) v(xdut.so4)
+ v(xdut.sd0) v(xdut.sd1) v(xdut.sd2) v(xdut.sd3) v(xdut.sd4)
+ v(xdut.vl)
tran 10p 108n 0 1n
wrdata codes.txt v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(vdd)
+ v(seg0) v(seg1) v(seg2) v(seg3)
+ v(xdut.bias_en_h) v(xdut.en_h0) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_h4)
+ v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3) v(xdut.so4)
+ v(xdut.sd0) v(xdut.sd1) v(xdut.sd2) v(xdut.sd3) v(xdut.sd4)
+ v(xdut.vl)
rusage time tranpoints
.endc
