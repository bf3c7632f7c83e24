* ----------------------------------------------------------------------------
* ron_loop.spice             Replica loop of the attenuator's switch gates
* ----------------------------------------------------------------------------
.subckt ron_loop von von_replica vsw mirror bias_en_hb vdd vdd_logic vss

* ------------------------------ reference current into the logic supply
* The sink is a copy of the bias block's reference on its HBT mirror line,
* which is up within a nanosecond of bias_en_h. The PMOS mirror on pgate
* takes about 5 ns longer, which held the loop's start-up back. The HBT's
* collector sits on a small hv PMOS diode from vdd and the current is folded
* down to pbias, because on pbias itself (about 0.45 V at 1.08 V of logic
* supply) the HBT saturated with 0.49 V of forward Vbc at ss_cold.
xqsink   pfold  mirror esink vss   npn13G2  Nx=2                                                      ; 100 uA
xresink  esink  vss    vss       rppd      w=1u   l=3.6u                                              ; 1 kohm, as the reference's
xpfold   pfold  pfold  vdd       vdd       sg13_hv_pmos w=20u  l=0.45u ng=4 as=3.8p  ad=3.8p  ps=23.04u pd=23.04u ; wide, so pfold sits near vdd - Vth
xpcopy   nfold  pfold  vdd       vdd       sg13_hv_pmos w=20u  l=0.45u ng=4 as=3.8p  ad=3.8p  ps=23.04u pd=23.04u
xnfold   nfold  nfold  vss       vss       sg13_hv_nmos w=10u  l=0.45u ng=2 as=1.9p  ad=1.9p  ps=11.52u pd=11.52u
xnsink   pbias  nfold  vss       vss       sg13_hv_nmos w=20u  l=0.45u ng=4 as=3.8p  ad=3.8p  ps=23.04u pd=23.04u ; 200 uA, so pbias charges its mirrors' gates in time
xpbias   pbias  pbias  vdd_logic vdd_logic sg13_lv_pmos w=64u  l=0.5u  ng=8 as=12.2p ad=12.2p ps=70u   pd=70u   ; short, so pbias follows the sink within 2 ns

* ------------------------------ replica and reference, 200 uA each
* The replica's gates have their own port, tied to von at every use, so a
* stability bench can open the loop there.
* Sixteen 2 um fingers of the attenuator's switches, four in series of four,
* against 586 ohm of rppd, so every switch is held near 1.15 kohm um. The
* replica carries about 117 mV, twice the drop of a 100 uA replica, so the
* amplifier's offset and static error weigh half as much.
* vsw is the middle of the stack: the two devices above it see less gate
* drive and the two below more, which cancels the effect of the replica's
* own Vds to first order. With vsw at the foot of the stack, the switches'
* resistance against the reference rose 4% from -40 to 85 C.
xprep    drain  pbias  vdd_logic vdd_logic sg13_lv_pmos w=64u  l=0.5u  ng=8 as=12.2p ad=12.2p ps=70u   pd=70u   ; 200 uA
xpref    ref    pbias  vdd_logic vdd_logic sg13_lv_pmos w=64u  l=0.5u  ng=8 as=12.2p ad=12.2p ps=70u   pd=70u
xrepl_1  drain   von_replica stack_1 vss    sg13_lv_nmos w=8u   l=0.13u ng=4 as=1.52p ad=1.52p ps=11.04u pd=11.04u
xrepl_2  stack_1 von_replica vsw     vss    sg13_lv_nmos w=8u   l=0.13u ng=4 as=1.52p ad=1.52p ps=11.04u pd=11.04u
xrepl_3  vsw     von_replica stack_3 vss    sg13_lv_nmos w=8u   l=0.13u ng=4 as=1.52p ad=1.52p ps=11.04u pd=11.04u
xrepl_4  stack_3 von_replica vss     vss    sg13_lv_nmos w=8u   l=0.13u ng=4 as=1.52p ad=1.52p ps=11.04u pd=11.04u

* The reference is eight segments 1 um long, as are the attenuator's and the
* VGA termination's rppd, so all have the same share of contact resistance,
* whose corner and temperature coefficient are not the sheet's.
xrref_1  ref     ref_1  vss      rppd      w=4.508u l=1u                                              ; 73.2 ohm
xrref_2  ref_1   ref_2  vss      rppd      w=4.508u l=1u
xrref_3  ref_2   ref_3  vss      rppd      w=4.508u l=1u
xrref_4  ref_3   ref_4  vss      rppd      w=4.508u l=1u
xrref_5  ref_4   ref_5  vss      rppd      w=4.508u l=1u
xrref_6  ref_5   ref_6  vss      rppd      w=4.508u l=1u
xrref_7  ref_6   ref_7  vss      rppd      w=4.508u l=1u
xrref_8  ref_7   vss    vss      rppd      w=4.508u l=1u

* While von is far below its level, the replica cannot take the mirror's
* current and drain would rise to vdd_logic. The clamp holds drain within
* about 0.5 V of vss, so drain has less to fall when von arrives and the
* loop brakes in time. It is off at the loop's level. It must not return to
* vsw: there it charged vsw's 1 pF during start-up, and von overshot by 4
* to 11% while vsw drained back through the replica.
xclamp   drain  drain  vss       vss       sg13_lv_nmos w=2u   l=0.5u  as=0.38p ad=0.38p ps=2.76u  pd=2.76u

* ------------------------------ switches' DC level
* vsw is half the replica's drop above vss, about 55 mV. Its level is a
* compromise: higher keeps an off switch off on the attenuated state's
* negative peaks and lowers the off switches' junction capacitance, lower
* leaves the loop more gate drive at 1.08 V of vdd_logic.
xrvsw    vsw    vss    vss       rppd      w=0.5u l=97u                                               ; 50 kohm, holds vsw at vss in power-down
xcsw     vsw    vss              cap_cmim  w=26u  l=26u                                               ; 1 pF

* ------------------------------ first stage, PMOS pair
xptail   tail   pbias  vdd_logic vdd_logic sg13_lv_pmos w=32u  l=0.5u  ng=4 as=6.08p ad=6.08p ps=35u   pd=35u   ; 100 uA
xpin_ref fold   ref    tail      vdd_logic sg13_lv_pmos w=40u  l=0.5u  ng=8 as=7.6p  ad=7.6p  ps=46u    pd=46u    ; 40 um for the offset, and the pole at drain stays far above the unity gain
xpin_rep stage  drain  tail      vdd_logic sg13_lv_pmos w=40u  l=0.5u  ng=8 as=7.6p  ad=7.6p  ps=46u    pd=46u
xnmir    fold   fold   vss       vss       sg13_lv_nmos w=16u  l=0.5u  ng=4 as=3.04p ad=3.04p ps=19u    pd=19u    ; low Vgs, so the pair stays saturated
xnstage  stage  fold   vss       vss       sg13_lv_nmos w=16u  l=0.5u  ng=4 as=3.04p ad=3.04p ps=19u    pd=19u

* ------------------------------ second stage
* von slews at the tail current over the Miller capacitor, 0.18 V/ns, while
* the output stage could do twice that, so stage never collapses. With
* 450 fF the start overshot by 3 to 5% at tt and the cold corners, and with
* 680 fF it settled 19 ns after the enable at ss_hot.
xpout    von    pbias  vdd_logic vdd_logic sg13_lv_pmos w=96u  l=0.5u  ng=12 as=18.2p ad=18.2p ps=105u  pd=105u  ; 300 uA, low density, so von reaches 1 V from 1.08 V
xnout    von    stage  vss       vss       sg13_lv_nmos w=60u  l=0.5u  ng=6 as=11.4p ad=11.4p ps=64.6u pd=64.6u  ; below the mirror's density, which makes up for DIBL at von
xcmiller von    zero             cap_cmim  w=19.3u l=19.3u                                            ; 560 fF
xrzero   zero   stage  vss       rppd      w=2u   l=3.8u                                              ; 560 ohm, moves the Miller zero out of the right half-plane
xcout    von    vss              cap_cmim  w=8.2u  l=8.2u                                             ; 100 fF, with the loop's 60 MHz enough for the gate inverters' charge

* ------------------------------ power-down
xnpd     von    bias_en_hb vss   vss       sg13_hv_nmos w=2u   l=0.45u as=0.38p ad=0.38p ps=2.76u  pd=2.76u

* ------------------------------ estimated wire loads
xw_mirror mirror vss cparasitic c=10f                                                                  ; 100 um on Metal2 from the bias block
xw_drain  drain  vss cparasitic c=2f
xw_ref    ref    vss cparasitic c=2f
xw_pfold  pfold  vss cparasitic c=2f

.ends ron_loop
