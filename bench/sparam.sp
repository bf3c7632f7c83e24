Honvga sparam: mixed-mode S-parameters of the five codes
* ----------------------------------------------------------------------------
* sparam.sp                  S21, steps, phase and S11 of five codes
* ----------------------------------------------------------------------------
.include core.inc

* The collector dummies of an idle segment sit at zero bias, and at -40 C
* with the highest supply their junction conductance underflows, so the
* operating point of code 4 did not converge without a floor.
* The direct Newton attempt failed at every operating point of sparam at tt
* before gmin stepping finished it, so noopiter skips it.
.options gmin=1e-10 noopiter

* 100 ohm differential source ahead of the input MIMs
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp in_p 50
rsn sn in_n 50

* power amplifier input as the load
rload out_p out_n 100
cloadp out_p 0 30f
cloadn out_n 0 30f

.control
op
show q : vbe vbc > sparam_op.txt

* one deck invocation for every code, so one mismatch draw serves all five
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4
  alterparam code=$code
  reset
  ac lin 401 10e9 50e9
  wrdata sparam_code{$code}.txt v(sp) v(sn) v(in_p) v(in_n) v(out_p) v(out_n)
end
.endc
