Sequencer netlist and level shifters through power-up, the codes and the gain modes
* ----------------------------------------------------------------------------
* sequencer_tran.sp          Sequencer and level shifters at transistor level
* ----------------------------------------------------------------------------

.include $ROOT/build/sequencer/sequencer.spice

* supplies
vdd       vdd       0  {vdd}
vload     vload     0  {vdd}
vlogic    vdd_logic 0  {vdd_logic}

* clock, 200 MHz
vclock    clock_source  0  pulse(0 {vdd_logic} 1n 70p 70p 2.43n 5n)
rclock    clock_source  clock_drive  1k
xclock    clk  clock_drive  vdd_logic  0  sg13g2_buf_4

* control inputs
* Edges fall between clock edges (1 ns + 5 ns k) to keep the run repeatable.
* A change reaches the outputs 23 ns after the pin at most and a code is
* read 28 ns after it, so the codes follow each other every 30 ns. fine is
* high from the start, so fine_en is set in power-down. At 148.3 ns fine falls
* and att rises, which lowers the gain by att_en first and raises it by
* fine_en two cycles later. seg0 and att fall 5 ns apart, so both are taken
* as one change.
vreset    reset_source  0  pwl(0 0  10n 0  10.07n {vdd_logic})
vpd       pd_source     0  pwl(0 {vdd_logic}  33.3n {vdd_logic}  33.37n 0  233.3n 0  233.37n {vdd_logic})
vseg0     seg0_source   0  pwl(0 {vdd_logic}  188.3n {vdd_logic}  188.37n 0)
vseg1     seg1_source   0  pwl(0 {vdd_logic}  118.3n {vdd_logic}  118.37n 0)
vseg2     seg2_source   0  pwl(0 {vdd_logic}  88.3n {vdd_logic}  88.37n 0)
vseg3     seg3_source   0  pwl(0 {vdd_logic}  58.3n {vdd_logic}  58.37n 0)
vfine     fine_source   0  pwl(0 {vdd_logic}  148.3n {vdd_logic}  148.37n 0)
vatt      att_source    0  pwl(0 0  148.3n 0  148.37n {vdd_logic}  193.3n {vdd_logic}  193.37n 0)

rreset    reset_source  reset_drive  1k
rpd       pd_source     pd_drive     1k
rseg0     seg0_source   seg0_drive   1k
rseg1     seg1_source   seg1_drive   1k
rseg2     seg2_source   seg2_drive   1k
rseg3     seg3_source   seg3_drive   1k
rfine     fine_source   fine_drive   1k
ratt      att_source    att_drive    1k

xreset    rst_n  reset_drive  vdd_logic  0  sg13g2_buf_1
xpd       pd     pd_drive     vdd_logic  0  sg13g2_buf_1
xseg0     seg0   seg0_drive   vdd_logic  0  sg13g2_buf_1
xseg1     seg1   seg1_drive   vdd_logic  0  sg13g2_buf_1
xseg2     seg2   seg2_drive   vdd_logic  0  sg13g2_buf_1
xseg3     seg3   seg3_drive   vdd_logic  0  sg13g2_buf_1
xfine     fine   fine_drive   vdd_logic  0  sg13g2_buf_1
xatt      att    att_drive    vdd_logic  0  sg13g2_buf_1

* sequencer
xsequencer  clk rst_n pd seg0 seg1 seg2 seg3 fine att bias_en en0 en1 en2 en3 en4 fine_en att_en vdd_logic 0  sequencer

* level shifters
xshift_bias  bias_en  bias_en_h  bias_en_hb  vdd_logic  vdd  0  level_shifter
xshift0      en0      en_h0      en_hb0      vdd_logic  vdd  0  level_shifter
xshift1      en1      en_h1      en_hb1      vdd_logic  vdd  0  level_shifter
xshift2      en2      en_h2      en_hb2      vdd_logic  vdd  0  level_shifter
xshift3      en3      en_h3      en_hb3      vdd_logic  vdd  0  level_shifter
xshift4      en4      en_h4      en_hb4      vdd_logic  vdd  0  level_shifter
xshift_fine  fine_en  fine_en_h  fine_en_hb  vdd_logic  vdd  0  level_shifter

* attenuator gate drive
* att_en reaches the attenuator's switch gates through kit inverters, without
* a level shifter.
xatt_gate    att_gate  att_en  vdd_logic  0  sg13g2_inv_4
xatt_wire    att_gate  0  cparasitic  c=50f

* shifter loads
* Each output carries about 20 hv gates of the switches' size and its wire,
* fine_en_h twice that for the fine and bias sections' switches.
.subckt switch_load node vload
xload_n   0      node   0      0      sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10
xload_p   vload  node   vload  vload  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10
xwire     node   0      cparasitic c=20f
.ends switch_load

xload_bias   bias_en_h   vload  switch_load
xload_biasb  bias_en_hb  vload  switch_load
xload0       en_h0       vload  switch_load
xload0b      en_hb0      vload  switch_load
xload1       en_h1       vload  switch_load
xload1b      en_hb1      vload  switch_load
xload2       en_h2       vload  switch_load
xload2b      en_hb2      vload  switch_load
xload3       en_h3       vload  switch_load
xload3b      en_hb3      vload  switch_load
xload4       en_h4       vload  switch_load
xload4b      en_hb4      vload  switch_load
xload_fine   fine_en_h   vload  switch_load  m=2
xload_fineb  fine_en_hb  vload  switch_load  m=2

.control
set num_threads=1
save v(vdd) v(vdd_logic) v(pd) v(bias_en_h) v(en_h0) v(en_h1) v(en_h2) v(en_h3) v(en_h4) v(fine_en_h) v(att_en)
tran 100p 258n

* power-up and power-down timing
let half_logic = v(vdd_logic)[0] / 2
let half_vdd   = v(vdd)[0] / 2
meas tran pd_fall    when v(pd)=$&half_logic        fall=1
meas tran bias_rise  when v(bias_en_h)=$&half_vdd   rise=1
meas tran mute_off   when v(en_h0)=$&half_vdd       rise=1
meas tran mute_on    when v(en_h0)=$&half_vdd       fall=1
meas tran bias_fall  when v(bias_en_h)=$&half_vdd   fall=1
meas tran att_rise   when v(att_en)=$&half_logic    rise=1  td=100n
meas tran fine_fall  when v(fine_en_h)=$&half_vdd   fall=1  td=100n

* patterns
* Word of att_en (128), fine_en_h (64), bias_en_h (32) and en_h[4:0], taken
* before pd falls, after each code has settled (1111, 0111, 0011, 0001 with
* fine, 0001 with att, 0000) and after power-down.
let word = 128 * (v(att_en) gt half_logic) + 64 * (v(fine_en_h) gt half_vdd) + 32 * (v(bias_en_h) gt half_vdd) + 16 * (v(en_h4) gt half_vdd) + 8 * (v(en_h3) gt half_vdd) + 4 * (v(en_h2) gt half_vdd) + 2 * (v(en_h1) gt half_vdd) + (v(en_h0) gt half_vdd)
meas tran word_down  find word at=40n
meas tran word_1111  find word at=70n
meas tran word_0111  find word at=86n
meas tran word_0011  find word at=116n
meas tran word_0001  find word at=146n
meas tran word_att   find word at=186n
meas tran word_0000  find word at=230n
meas tran word_off   find word at=256n
let seq_code_errors = (abs(word_down - 64) gt 0.5) + (abs(word_1111 - 127) gt 0.5) + (abs(word_0111 - 111) gt 0.5) + (abs(word_0011 - 103) gt 0.5) + (abs(word_0001 - 99) gt 0.5) + (abs(word_att - 163) gt 0.5) + (abs(word_0000 - 33) gt 0.5) + (abs(word_off) gt 0.5)

let seq_bias_ns   = (bias_rise - pd_fall) * 1e9
let seq_unmute_ns = (mute_off - pd_fall) * 1e9
let seq_order_ns  = (bias_fall - mute_on) * 1e9
let seq_raise_after_ns = (fine_fall - att_rise) * 1e9
print seq_bias_ns seq_unmute_ns seq_order_ns seq_raise_after_ns seq_code_errors
rusage time totaltime
.endc

.end
