Honvga modes_tran: settling and excursions at gain-mode changes
* ----------------------------------------------------------------------------
* modes_tran.sp              Whole circuit through three gain-mode changes
* ----------------------------------------------------------------------------
.include chip.inc

* Gear's damping at 14 points a period took 4 dB off a small tone, so the
* tone benches integrate by the trapezoidal rule. The truncation error holds
* the step to the tone while it runs and frees it elsewhere. ngspice lowers
* the trtol=2 below to 1 in a deck with XSPICE devices, and this deck, unlike
* powerup and codes, does not set xtrtol, so its record stays comparable. KLU
* is set here and not for the whole project, because it breaks .noise.
* The input's tuning inductor carries no DC, so its flux tolerance is set by
* chgtol, and at the default it held the step near 1 ps and took 68% more
* points. chgtol=1e-13 gives the step and the tone error that the circuit
* had before that inductor.
.options method=trap trtol=2 klu chgtol=1e-13

* reset released at 2 ns, powered up, then every control on one edge:
*   from 0 ns   seg 0000 fine 0 att 0    8 dB below maximum gain
*   at 45 ns    seg 0001 fine 1 att 0    7 dB, a fine change at a code boundary
*   at 63 ns    seg 1111 fine 0 att 1    8 dB, the crossing of every control
*   at 81 ns    seg 1111 fine 0 att 0    0 dB, the attenuator alone
* The sequencer applies each change 22 to 23.5 ns after its pins, lowering
* controls first and raising ones two cycles later, so 18 ns apart leaves a
* settled gain window before the next change.
vrst rst_src  0 pwl(0 0 2n 0 2.05n {vdd_logic})
vpd  pd_src   0 0
vs0  seg0_src 0 pwl(0 0 45n 0 45.05n {vdd_logic})
vs1  seg1_src 0 pwl(0 0 63n 0 63.05n {vdd_logic})
vs2  seg2_src 0 pwl(0 0 63n 0 63.05n {vdd_logic})
vs3  seg3_src 0 pwl(0 0 63n 0 63.05n {vdd_logic})
vfn  fine_src 0 pwl(0 0 45n 0 45.05n {vdd_logic} 63n {vdd_logic} 63.05n 0)
vat  att_src  0 pwl(0 0 63n 0 63.05n {vdd_logic} 81n {vdd_logic} 81.05n 0)

* tone from 65 ns, 2 ns ahead of the first change at the sequencer's outputs
.param tone_ns=65

.control
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(vdd)
+ v(seg0) v(seg1) v(seg2) v(seg3) v(fine) v(att)
+ v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.fine_en) v(xdut.att_en)
tran 10p 121n 0 1n
wrdata modes_tran.txt v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(vdd)
+ v(seg0) v(seg1) v(seg2) v(seg3) v(fine) v(att)
+ v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.fine_en) v(xdut.att_en)
rusage time tranpoints
.endc
