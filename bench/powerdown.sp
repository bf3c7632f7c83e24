Honvga powerdown: analog supply current held in power-down
* ----------------------------------------------------------------------------
* powerdown.sp               Whole circuit entering and holding power-down
* ----------------------------------------------------------------------------
.include chip.inc

* Every HBT starts at zero current in a deck that starts powered down, where
* self-heating stalls at -40 C, and a failed operating point leaves the level
* shifters metastable. The run therefore starts powered and enters
* power-down as the sequencer drives it. KLU is set here and not for the
* whole project, because it breaks .noise. ngspice lowers the trtol=2 below
* to 1, because the deck holds XSPICE devices.
.options method=trap trtol=2 klu

* reset released at 2 ns, pd up at 38 ns and held, maximum gain, no tone
* The clock stops after 14 periods (last rising edge at 66 ns), once
* bias_en has fallen, so the hold runs with static inputs and long steps.
* The supply current still fell by a few percent in 10 ns at 170 ns after
* the clamps acted, so power-down is held for 600 ns and read over its last
* 80 ns.
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd_logic})
vpd  pd_src  0 pwl(0 0 38n 0 38.05n {vdd_logic})
vs0  seg0_src 0 {vdd_logic}
vs1  seg1_src 0 {vdd_logic}
vs2  seg2_src 0 {vdd_logic}
vs3  seg3_src 0 {vdd_logic}
vfn  fine_src 0 0
vat  att_src  0 0
.param clk_pulses=14
.param tone_ns=1e6

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(vdd) v(logic_src) i(vvdd) v(xdut.bias_en_h)
tran 10p 638n 0 2n
wrdata powerdown.txt v(pd) v(vdd) v(logic_src) i(vvdd) v(xdut.bias_en_h)
rusage time tranpoints
.endc
