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

* ---------------------------------------------------------------- loop gain
* Powered copy with the loop opened at the replica's gates: 1 kH carries the
* operating point, 1 F injects the test signal. The steering lines that the
* clamps hold are not part of this bench.
vbias_a  bias_en_h_a  0 {vdd}
vbiasb_a bias_en_hb_a 0 0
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
* Closed copy released from power-down through its level shifter.
vstart   start 0 pwl(0 0 5n 0 5.07n {vdd_logic})
rstart   start enable 1k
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

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 10e9
wrdata ron_loop_ac.txt v(von_a) v(replica_a)
tran 50p 300n
wrdata ron_loop_start.txt v(enable) v(von_s)
.endc
