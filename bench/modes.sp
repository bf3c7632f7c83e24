Honvga modes: S-parameters of the twenty gain states
* ----------------------------------------------------------------------------
* modes.sp                   Fine and attenuator steps of twenty states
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
* one deck invocation for every state, so one mismatch draw serves all twenty
* The 0.5 GHz step lands on 26.5 and 29.5 GHz, so one sweep a state serves
* both the steps in the band and S11 from 24 to 33 GHz.
set wr_singlescale
set wr_vecnames
foreach att 0 1
  foreach fine 0 1
    foreach code 0 1 2 3 4
      alterparam att=$att
      alterparam fine=$fine
      alterparam code=$code
      reset
      ac lin 19 24e9 33e9
      wrdata modes_code{$code}_fine{$fine}_att{$att}.txt v(sp) v(sn) v(in_p) v(in_n) v(out_p) v(out_n)
    end
  end
end
.endc
