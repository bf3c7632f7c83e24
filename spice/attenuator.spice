* ----------------------------------------------------------------------------
* attenuator.spice           Switched 8 dB bridged-T ahead of the VGA
* ----------------------------------------------------------------------------
.subckt attenuator in_p in_n out_p out_n att_en von vsw vss

* ------------------------------ coupling
* The network sits at vsw, so its input is AC-coupled from the pins.
xcin_p   in_p   a_p            cap_cmim w=36u   l=36u    ; 2 pF, 2.8 ohm at 28 GHz
xcin_n   in_n   a_n            cap_cmim w=36u   l=36u

* ------------------------------ T arms
xra_p    a_p    mid_p  vss     rppd     w=7.7u  l=0.5u   ; 26 ohm
xrb_p    mid_p  out_p  vss     rppd     w=7.4u  l=0.5u   ; 27 ohm
xra_n    a_n    mid_n  vss     rppd     w=7.7u  l=0.5u
xrb_n    mid_n  out_n  vss     rppd     w=7.4u  l=0.5u

* ------------------------------ bridge switch, on in the reference state
xsb_p    a_p    gate_b_p out_p vss sg13_lv_nmos w=30u l=0.13u ng=15 as=5.7p ad=5.7p ps=41.4u pd=41.4u ; 50 ohm at 1.5 kohm um
xsb_n    a_n    gate_b_n out_n vss sg13_lv_nmos w=30u l=0.13u ng=15 as=5.7p ad=5.7p ps=41.4u pd=41.4u

* ------------------------------ shunt, switched between the two sides
* The capacitance across each shunt resistor matches the attenuated state's
* insertion phase to the reference state's.
xr2_p    mid_p  shunt_p vss    rppd     w=7.2u  l=0.5u   ; 28 ohm
xr2_n    mid_n  shunt_n vss    rppd     w=7.2u  l=0.5u
xcc_p    mid_p  shunt_p        cap_cmim w=9.7u  l=9.7u   ; 140 fF
xcc_n    mid_n  shunt_n        cap_cmim w=9.7u  l=9.7u
xss      shunt_p gate_s shunt_n vss sg13_lv_nmos w=80u l=0.13u ng=40 as=15.2p ad=15.2p ps=110.4u pd=110.4u ; 19 ohm across, at 1.5 kohm um

* ------------------------------ DC level of the switches
xrdc_p   mid_p  vsw    vss     rppd     w=0.5u  l=38u    ; 20 kohm
xrdc_n   mid_n  vsw    vss     rppd     w=0.5u  l=38u

* ------------------------------ gate drive
* Inverters on the loop's level von, and a high resistance into each gate
* so the off switch floats with its terminals at RF.
xinv1_n  drive_b att_en  vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xinv1_p  drive_b att_en  von von sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xinv2_n  drive_s drive_b vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xinv2_p  drive_s drive_b von von sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xrg_b_p  drive_b gate_b_p vss  rppd     w=0.5u  l=38u    ; 20 kohm
xrg_b_n  drive_b gate_b_n vss  rppd     w=0.5u  l=38u
xrg_s    drive_s gate_s   vss  rppd     w=0.5u  l=38u

* ------------------------------ estimated wire loads
xw_a_p   a_p    vss cparasitic c=3f      ; 30 um on TopMetal2 across the bridge
xw_a_n   a_n    vss cparasitic c=3f
xw_mid_p mid_p  vss cparasitic c=2f
xw_mid_n mid_n  vss cparasitic c=2f
xw_out_p out_p  vss cparasitic c=4f      ; 40 um on TopMetal2 to the VGA's input MIM
xw_out_n out_n  vss cparasitic c=4f
xw_von   von    vss cparasitic c=10f     ; 100 um on Metal2 from the replica loop
xw_vsw   vsw    vss cparasitic c=10f

.ends attenuator
