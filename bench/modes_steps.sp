Honvga modes_steps: the three states that bound the fine and attenuator steps
* ----------------------------------------------------------------------------
* modes_steps.sp             Fine and attenuator steps at maximum gain
* ----------------------------------------------------------------------------
.include core.inc

* The collector dummies of an idle segment sit at zero bias, and at -40 C
* with the highest supply their junction conductance underflows.
* The direct Newton attempt failed at every operating point of sparam at tt
* before gmin stepping finished it, so noopiter skips it.
.options gmin=1e-10 noopiter

* 100 ohm differential source ahead of the attenuator
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp in_p 50
rsn sn in_n 50

* power amplifier input as the load
rload out_p out_n 100
cloadp out_p 0 30f
cloadn out_n 0 30f

.control
* code 0 in the default, fine and attenuated states, one mismatch draw
set wr_singlescale
set wr_vecnames
ac lin 13 26.5e9 29.5e9
wrdata modes_code0_fine0_att0.txt v(sp) v(sn) v(in_p) v(in_n) v(out_p) v(out_n)

alterparam fine=1
reset
ac lin 13 26.5e9 29.5e9
wrdata modes_code0_fine1_att0.txt v(sp) v(sn) v(in_p) v(in_n) v(out_p) v(out_n)

alterparam fine=0
alterparam att=1
reset
ac lin 13 26.5e9 29.5e9
wrdata modes_code0_fine0_att1.txt v(sp) v(sn) v(in_p) v(in_n) v(out_p) v(out_n)
.endc
