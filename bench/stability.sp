Honvga stability: differential mu factor of the five codes
* ----------------------------------------------------------------------------
* stability.sp               Forward and reverse drive, 0.1 to 100 GHz
* ----------------------------------------------------------------------------
.include core.inc

* The collector dummies of an idle segment sit at zero bias, and at -40 C
* with the highest supply their junction conductance underflows, so the
* operating point of code 4 did not converge without a floor.
* The direct Newton attempt failed at every operating point of sparam at tt
* before gmin stepping finished it, so noopiter skips it.
.options gmin=1e-10 noopiter

* 50 ohm a side at both ports, AC-coupled at the output (its DC is vdd)
.param fwd=1

* top of the sweep, raised for the wide sweep outside sign-off
.param fstop=100e9
.csparam fstop={fstop}
vsp sp 0 dc 0 ac {0.5*fwd}
vsn sn 0 dc 0 ac {-0.5*fwd}
rsp sp in_p 50
rsn sn in_n 50
vop op_src 0 dc 0 ac {0.5*(1-fwd)}
von on_src 0 dc 0 ac {-0.5*(1-fwd)}
cbp op_src op_blk 10n
cbn on_src on_blk 10n
rop op_blk out_p 50
ron on_blk out_n 50
cloadp out_p 0 30f
cloadn out_n 0 30f

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4
  foreach fwd 1 0
    alterparam code=$code
    alterparam fwd=$fwd
    reset
    ac dec 40 0.1e9 $&fstop
    wrdata stability_code{$code}_fwd{$fwd}.txt v(sp) v(sn) v(in_p) v(in_n) v(op_blk) v(on_blk) v(out_p) v(out_n)
  end
end
.endc
