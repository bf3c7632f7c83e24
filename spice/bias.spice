* ----------------------------------------------------------------------------
* bias.spice                 HBT mirrors, bias references and steering off level
* ----------------------------------------------------------------------------
.subckt bias iref vb_in vb_drv vl mirror pgate vdd vss

* ------------------------------ reference
xrmir    iref   mirror vss        rppd     w=1u    l=3.6u       ; 1 kohm, base current only
xqref    iref   mirror eref  vss  npn13G2  Nx=2
xreref   eref   vss    vss        rppd     w=1u    l=3.6u       ; 1 kohm, 100 mV at 100 uA

* ------------------------------ mirror outputs
xqfeed   pgate  mirror efeed vss  npn13G2  Nx=4                 ; 200 uA, so the mirror's gate slews in a few ns at power-up
xrefeed  efeed  vss    vss        rppd     w=2u    l=3.6u
xqvl     vl     mirror evl   vss  npn13G2  Nx=7                 ; 350 uA
xrevl    evl    vss    vss        rppd     w=3.5u  l=3.6u

* ------------------------------ PMOS mirror
xpref    pgate  pgate  vdd   vdd  sg13_hv_pmos w=10u l=1u m=8 as=4p ad=4p ps=20.8u pd=20.8u
xpin     vb_in  pgate  vdd   vdd  sg13_hv_pmos w=10u l=1u m=16 as=4p ad=4p ps=20.8u pd=20.8u
xpdrv    vb_drv pgate  vdd   vdd  sg13_hv_pmos w=10u l=1u m=16 as=4p ad=4p ps=20.8u pd=20.8u

* ------------------------------ off level
* vl rises by about 70 mV when 5 pF of lines fall onto it and recovers in 20 ns.
* Holding it within a few mV would take 350 pF, which would also keep vl near
* vdd for about 350 ns after power-down is released.
xrvl     vdd    vl     vss        rppd     w=2u    l=7.5u       ; 1 kohm, 0.35 V at 350 uA
xcvl     vdd    vl                cap_cmim w=115u  l=115u       ; 20 pF to vdd, so power-down draws no charge

* ------------------------------ input pair reference
* Each reference is a diode-connected copy of its stage, the input pair's at
* 0.9 of one section's current (ten sections a side) and the driver's at 1/20
* of its current. The base resistor's drop rises as beta falls, which makes up
* for the stage's base current drawn from this node and for the hotter, denser
* stage devices. Both references run at 400 uA because their nodes also charge
* the stages' coupling MIMs at power-up, and a slower reference overshot by
* 0.2 V there.
xqrin    vb_in  brin   erin  vss  npn13G2  Nx=1                 ; 400 uA
xrbrin   vb_in  brin   vss        rppd     w=0.5u  l=75u        ; 39 kohm, beta compensation
xrerin   erin   vss    vss        rppd     w=1u    l=0.31u      ; 150 ohm, trimmed for 0.45 mA a section at tt
xcbin    vb_in  vss               cap_cmim w=26u   l=26u        ; 1 pF

* ------------------------------ driver reference
xqrdrv   vb_drv brdrv  erdrv vss  npn13G2  Nx=1                 ; 400 uA
xrbrdrv  vb_drv brdrv  vss        rppd     w=0.5u  l=150u       ; 78 kohm, beta compensation
xrerdrv  erdrv  vss    vss        rppd     w=1u    l=0.324u     ; 154 ohm, trimmed for 8.0 mA at tt
xcbdrv   vb_drv vss               cap_cmim w=18u   l=18u        ; 0.5 pF, 11 ohm at 28 GHz behind 1 kohm

* ------------------------------ estimated wire loads
* vb_in and vb_drv carry theirs at the stages that they feed.
xw_iref   iref   vss cparasitic c=10f                            ; 100 um on Metal2 from the block's edge
xw_mirror mirror vss cparasitic c=6f                             ; 60 um across the three mirror outputs
xw_pgate  pgate  vss cparasitic c=5f                             ; 50 um across the PMOS mirror
xw_vl     vl     vss cparasitic c=20f                            ; 200 um on Metal2 along the five switches

.ends bias
