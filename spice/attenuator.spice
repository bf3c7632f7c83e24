* ----------------------------------------------------------------------------
* attenuator.spice           Switched 8 dB bridged-T ahead of the VGA
* ----------------------------------------------------------------------------
.subckt attenuator in_p in_n out_p out_n att_en von vsw vss

* ------------------------------ coupling
* The network sits at vsw, so its input is AC-coupled from the pins.
xcin_p   in_p   a_p            cap_cmim w=36u   l=36u    ; 2 pF, 2.8 ohm at 28 GHz
xcin_n   in_n   a_n            cap_cmim w=36u   l=36u

* ------------------------------ T arms
* Every resistor of the network is 1 um long, as are the VGA's termination
* and the replica loop's reference, so all have the same share of contact
* resistance and keep their ratios over the resistor corner and temperature.
xra_p    a_p    mid_p  vss     rppd     w=15.14u l=1u     ; 21.8 ohm
xrb_p    mid_p  out_p  vss     rppd     w=10.51u l=1u     ; 31.4 ohm
xra_n    a_n    mid_n  vss     rppd     w=15.14u l=1u
xrb_n    mid_n  out_n  vss     rppd     w=10.51u l=1u

* ------------------------------ bridge switch, on in the reference state
xsb_p    a_p    gate_b_p out_p vss sg13_lv_nmos w=56u l=0.13u ng=28 as=10.64p ad=10.64p ps=77.28u pd=77.28u ; 20 ohm at tt, wide because it sets the reference state's loss
xsb_n    a_n    gate_b_n out_n vss sg13_lv_nmos w=56u l=0.13u ng=28 as=10.64p ad=10.64p ps=77.28u pd=77.28u

* ------------------------------ shunt, switched between the two sides
* The capacitance across each shunt resistor matches the attenuated state's
* insertion phase to the reference state's. The shunt switch is kept narrow
* because its junction capacitance, off in the reference state, loads mid.
xr2_p    mid_p  shunt_p vss    rppd     w=15.38u l=1u     ; 21.45 ohm, centres the step over the corners
xr2_n    mid_n  shunt_n vss    rppd     w=15.38u l=1u
xcc_p    mid_p  shunt_p        cap_cmim w=9.13u l=9.13u ; 125 fF, the step's corner spread against the phase
xcc_n    mid_n  shunt_n        cap_cmim w=9.13u l=9.13u
xss      shunt_p gate_s shunt_n vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.56p ad=4.56p ps=33.12u pd=33.12u ; 49 ohm across

* ------------------------------ DC level of the switches
* In the chip the VGA input's chokes hold the network at vsw. These set its
* level where the block stands alone.
xrdc_p   mid_p  vsw    vss     rppd     w=0.5u  l=38u    ; 20 kohm
xrdc_n   mid_n  vsw    vss     rppd     w=0.5u  l=38u

* ------------------------------ gate drive
* Inverters on the loop's level von, and a resistance into each gate that
* is high against the gate's reactance at 28 GHz (80 ohm for a bridge
* switch), so the off switch floats with its terminals. With 20 kohm the
* shunt switch's gate settled 21 ns after the loop's enable at ss_hot; with
* 1 kohm both gates follow von within the sequencer's 15 ns before unmute.
xinv1_n  drive_b att_en  vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xinv1_p  drive_b att_en  von von sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=6.76u pd=6.76u ; wide, as its Vgs is von while von rises
xinv2_n  drive_s drive_b vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xinv2_p  drive_s drive_b von von sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=6.76u pd=6.76u
xrg_b_p  drive_b gate_b_p vss  rppd     w=0.5u  l=1.67u  ; 1 kohm
xrg_b_n  drive_b gate_b_n vss  rppd     w=0.5u  l=1.67u
xrg_s    drive_s gate_s   vss  rppd     w=0.5u  l=1.67u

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
