* ----------------------------------------------------------------------------
* ron_loop.spice             Replica loop of the attenuator's switch gates
* ----------------------------------------------------------------------------
.subckt ron_loop von von_replica vsw pgate bias_en_hb vdd vdd_logic vss

* ------------------------------ reference current into the logic supply
* The bias block's PMOS mirror runs from vdd, so its 80 uA is turned into
* an NMOS sink and then into a PMOS mirror on vdd_logic, where every device
* of the loop stays within vdd_logic.
xpfeed   nref   pgate  vdd       vdd       sg13_hv_pmos w=10u  l=1u    as=1.9p  ad=1.9p  ps=10.76u pd=10.76u m=4 ; 80 uA, which charges the mirror gates below in tens of ns
xnref    nref   nref   vss       vss       sg13_hv_nmos w=16u  l=1u    ng=2 as=3.04p ad=3.04p ps=17.5u pd=17.5u
xnsink   pbias  nref   vss       vss       sg13_hv_nmos w=16u  l=1u    ng=2 as=3.04p ad=3.04p ps=17.5u pd=17.5u
xpbias   pbias  pbias  vdd_logic vdd_logic sg13_lv_pmos w=128u l=1u    ng=16 as=24.3p ad=24.3p ps=140u pd=140u  ; low density, so von reaches 1 V from 1.08 V

* ------------------------------ replica and reference, 20 uA each
* The replica's gates have their own port, tied to von at every use, so a
* stability bench can open the loop there.
* Eight 2 um fingers of the attenuator's switches, four in series of two,
* against 1.5 kohm of rppd, so every switch is held at 1.5 kohm um. The replica carries about
* 30 mV, near its Vds = 0 resistance and well above the amplifier's offset.
xprep    drain  pbias  vdd_logic vdd_logic sg13_lv_pmos w=64u  l=1u    ng=8 as=12.2p ad=12.2p ps=70u   pd=70u   ; large, so the two currents match
xpref    ref    pbias  vdd_logic vdd_logic sg13_lv_pmos w=64u  l=1u    ng=8 as=12.2p ad=12.2p ps=70u   pd=70u
xrepl_1  drain  von_replica stack_1   vss       sg13_lv_nmos w=4u   l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u  pd=5.52u
xrepl_2  stack_1 von_replica stack_2  vss       sg13_lv_nmos w=4u   l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u  pd=5.52u
xrepl_3  stack_2 von_replica stack_3  vss       sg13_lv_nmos w=4u   l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u  pd=5.52u
xrepl_4  stack_3 von_replica vsw      vss       sg13_lv_nmos w=4u   l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u  pd=5.52u
xrref    ref    vsw    vss       rppd      w=2u   l=12.65u                                            ; 1.68 kohm, 1.5 kohm um at Vds = 0

* ------------------------------ switches' DC level
* Both branches return through 2 kohm, so vsw sits near 85 mV and falls to
* vss in power-down with the mirror. Its level is a compromise: higher keeps
* an off switch off on the attenuated state's negative peaks, lower leaves
* the loop more gate drive at 1.08 V of vdd_logic.
xrsw     vsw    vss    vss       rppd      w=1u   l=3.6u                                              ; 1 kohm
xcsw     vsw    vss              cap_cmim  w=26u  l=26u                                               ; 1 pF

* ------------------------------ first stage, PMOS pair
xptail   tail   pbias  vdd_logic vdd_logic sg13_lv_pmos w=64u  l=1u    ng=8 as=12.2p ad=12.2p ps=70u   pd=70u   ; 40 uA
xpin_ref mirror ref    tail      vdd_logic sg13_lv_pmos w=20u  l=2u    ng=4 as=3.8p  ad=3.8p  ps=23u    pd=23u    ; offset well below the replica's 30 mV
xpin_rep stage  drain  tail      vdd_logic sg13_lv_pmos w=20u  l=2u    ng=4 as=3.8p  ad=3.8p  ps=23u    pd=23u
xnmir    mirror mirror vss       vss       sg13_lv_nmos w=16u  l=2u    ng=4 as=3.04p ad=3.04p ps=19u    pd=19u    ; low Vgs, so the pair stays saturated
xnstage  stage  mirror vss       vss       sg13_lv_nmos w=16u  l=2u    ng=4 as=3.04p ad=3.04p ps=19u    pd=19u

* ------------------------------ second stage
xpout    von    pbias  vdd_logic vdd_logic sg13_lv_pmos w=128u l=1u    ng=16 as=24.3p ad=24.3p ps=140u pd=140u  ; 80 uA
xnout    von    stage  vss       vss       sg13_lv_nmos w=32u  l=1u    ng=4 as=6.08p ad=6.08p ps=35u   pd=35u   ; the mirror's W/L a uA
xcmiller von    zero             cap_cmim  w=18u  l=18u                                               ; 500 fF
xrzero   zero   stage  vss       rppd      w=1u   l=5.5u                                              ; 1.5 kohm, moves the Miller zero out of the right half-plane
xcout    von    vss              cap_cmim  w=26u  l=26u                                               ; 1 pF, charge for the gate inverters

* ------------------------------ power-down
xnpd     von    bias_en_hb vss   vss       sg13_hv_nmos w=2u   l=0.45u as=0.38p ad=0.38p ps=2.76u  pd=2.76u

* ------------------------------ estimated wire loads
xw_pgate pgate  vss cparasitic c=10f          ; 100 um on Metal2 from the bias block
xw_drain drain  vss cparasitic c=2f
xw_ref   ref    vss cparasitic c=2f

.ends ron_loop
