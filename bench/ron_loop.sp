Honvga ron_loop: loop gain and start-up of the attenuator's replica loop
* ----------------------------------------------------------------------------
* ron_loop.sp                Replica loop gain, phase margin and start-up
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vvdd    vdd       0 {vdd}
vvdl    vdd_logic 0 {vdd_logic}
vref    vref      0 {vdd}
iiref_a vref iref_a 100u
iiref_s vref iref_s 100u
iiref_t vref iref_t 100u

* ---------------------------------------------------------------- loop gain
* Powered copy with the loop opened at the replica's gates: 1 kH carries the
* operating point, 1 F injects the test signal. The steering lines that the
* clamps hold are not part of this bench.
* The start-up runs with this copy powered down. It has nothing to give
* there, and powered it stopped the transient at ff_cold in its first
* picosecond (time step too small in its bias block).
.param loop_open=1
vbias_a  bias_en_h_a  0 {loop_open ? vdd : 0}
vbiasb_a bias_en_hb_a 0 {loop_open ? 0 : vdd}
xbias_a  iref_a vb_in_a vb_drv_a vl_a mirror_a pgate_a vdd 0  bias
xpd_a    bias_en_h_a bias_en_hb_a iref_a mirror_a pgate_a vb_in_a vb_drv_a
+        0 0 0 0 0 0 0 0 0 0 vdd 0  pd_switches
xloop_a  von_a replica_a vsw_a mirror_a bias_en_hb_a vdd vdd_logic 0  ron_loop
lbreak   von_a replica_a 1k
cinject  inject replica_a 1
vinject  inject 0 dc 0 ac 1

* the attenuator in its reference state as the loop's load, its ports at 50 ohm
vatt_a   att_en_a 0 0
xatt_a   in_p_a in_n_a out_p_a out_n_a att_en_a von_a vsw_a 0  attenuator
rin_p_a  in_p_a  0 50
rin_n_a  in_n_a  0 50
rout_p_a out_p_a 0 50
rout_n_a out_n_a 0 50

* ---------------------------------------------------------------- start-up
* Closed copies released from power-down through their level shifters, one
* in each state of the attenuator, because the switch that conducts differs.
* The run ends at 100 ns, 60 ns after the slowest gate is within 0.1%, and a
* 0.2 ns step holds the settling times to within a step of a 50 ps run.
vstart   start 0 pwl(0 0 5n 0 5.07n {vdd_logic})
rstart   start enable 1k

* reference state, the bridge switches on
xls      enable bias_en_h_s bias_en_hb_s vdd_logic vdd 0  level_shifter route=30f
xbias_s  iref_s vb_in_s vb_drv_s vl_s mirror_s pgate_s vdd 0  bias
xpd_s    bias_en_h_s bias_en_hb_s iref_s mirror_s pgate_s vb_in_s vb_drv_s
+        0 0 0 0 0 0 0 0 0 0 vdd 0  pd_switches
xloop_s  von_s von_s vsw_s mirror_s bias_en_hb_s vdd vdd_logic 0  ron_loop
vatt_s   att_en_s 0 0
xatt_s   in_p_s in_n_s out_p_s out_n_s att_en_s von_s vsw_s 0  attenuator
rin_p_s  in_p_s  0 50
rin_n_s  in_n_s  0 50
rout_p_s out_p_s 0 50
rout_n_s out_n_s 0 50

* attenuated state, the shunt switch on
rstart_t start enable_t 1k
xls_t    enable_t bias_en_h_t bias_en_hb_t vdd_logic vdd 0  level_shifter route=30f
xbias_t  iref_t vb_in_t vb_drv_t vl_t mirror_t pgate_t vdd 0  bias
xpd_t    bias_en_h_t bias_en_hb_t iref_t mirror_t pgate_t vb_in_t vb_drv_t
+        0 0 0 0 0 0 0 0 0 0 vdd 0  pd_switches
xloop_t  von_t von_t vsw_t mirror_t bias_en_hb_t vdd vdd_logic 0  ron_loop
vatt_t   att_en_t 0 {vdd_logic}
xatt_t   in_p_t in_n_t out_p_t out_n_t att_en_t von_t vsw_t 0  attenuator
rin_p_t  in_p_t  0 50
rin_n_t  in_n_t  0 50
rout_p_t out_p_t 0 50
rout_n_t out_n_t 0 50

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 10e9
wrdata ron_loop_ac.txt v(von_a) v(replica_a)
alterparam loop_open=0
reset
save v(enable) v(von_s) v(xatt_s.gate_b_p) v(von_t) v(xatt_t.gate_s)
tran 50p 100n 0 0.2n
wrdata ron_loop_start.txt v(enable) v(von_s) v(xatt_s.gate_b_p) v(von_t) v(xatt_t.gate_s)
rusage time
.endc
