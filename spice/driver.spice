* ----------------------------------------------------------------------------
* driver.spice               Cascode differential driver with LC load
* ----------------------------------------------------------------------------
.subckt driver ip in out_p out_n vb_drv vdd vss

* ------------------------------ p side
xcin_p   ip     base_p          cap_cmim w=26u   l=26u     ; 1 pF, sets the power-up time of vb_drv
xrb_p    vb_drv base_p vss      rppd     w=1u    l=3.6u    ; 1 kohm, light load on the input node
xqa_p    col_p  base_p emit_p vss npn13G2 Nx=8             ; 8 mA a side, 1 mA per Nx
xre_p    emit_p vss    vss      rppd     w=40u   l=0.5u    ; 5 ohm
xqc_p    out_p  vb_cas col_p  vss npn13G2 Nx=8
xl_p     vdd    out_p           inductor_q10 l=780p      ; tunes the output node to 28 GHz

* ------------------------------ n side
xcin_n   in     base_n          cap_cmim w=26u   l=26u     ; 1 pF, sets the power-up time of vb_drv
xrb_n    vb_drv base_n vss      rppd     w=1u    l=3.6u    ; 1 kohm, light load on the input node
xqa_n    col_n  base_n emit_n vss npn13G2 Nx=8             ; 8 mA a side, 1 mA per Nx
xre_n    emit_n vss    vss      rppd     w=40u   l=0.5u    ; 5 ohm
xqc_n    out_n  vb_cas col_n  vss npn13G2 Nx=8
xl_n     vdd    out_n           inductor_q10 l=780p      ; tunes the output node to 28 GHz

* ------------------------------ cascode base
* The tank's DC drop puts the outputs about 0.11 V below vdd, so bases at
* vdd were forward biased and the cascodes' collector-base charge swung with
* the signal. The bases sit halfway between vdd and two diode drops instead,
* which follows the devices' own Vbe over the corners and leaves no
* collector-base junction of the driver more than 0.24 V forward at ss_cold.
* The switch opens the divider in power-down.
xrcas_t  vdd    vb_cas vss      rppd     w=1u    l=3.6u    ; 1 kohm
xrcas_b  vb_cas vb_ref vss      rppd     w=1u    l=3.6u    ; 1 kohm
xqcas_1  vb_ref vb_ref d1   vss npn13G2 Nx=1
xqcas_2  d1     d1     d2   vss npn13G2 Nx=1
xncas    d2     vb_drv vss  vss sg13_hv_nmos w=40u l=0.45u as=15.2p ad=15.2p ps=80.8u pd=80.8u ; 50 mV at tt, 90 mV at ff_hot
xcdec    vb_cas vss             cap_cmim w=52u   l=52u     ; 4 pF

* ------------------------------ estimated wire loads
xw_base_p  base_p vss cparasitic c=1.5f                    ; 15 um, MIM to base and bias resistor
xw_base_n  base_n vss cparasitic c=1.5f
xw_emit_p  emit_p vss cparasitic c=1f                      ; 10 um to the ballast
xw_emit_n  emit_n vss cparasitic c=1f
xw_col_p   col_p  vss cparasitic c=1f                      ; 10 um between the stacked devices
xw_col_n   col_n  vss cparasitic c=1f
xw_out_p   out_p  vss cparasitic c=4f                      ; 40 um on TopMetal2, cascode to the block's edge
xw_out_n   out_n  vss cparasitic c=4f
xw_vb_drv  vb_drv vss cparasitic c=25f                     ; 250 um on Metal2 from the bias block

.ends driver
