* ----------------------------------------------------------------------------
* driver.spice               Cascode differential driver with LC load
* ----------------------------------------------------------------------------
.subckt driver ip in out_p out_n vb_drv vdd vss

* ------------------------------ p side
xcin_p   ip     base_p          cap_cmim w=26u   l=26u     ; 1 pF, sets the power-up time of vb_drv
xrb_p    vb_drv base_p vss      rppd     w=1u    l=3.6u    ; 1 kohm, light load on the input node
xqa_p    col_p  base_p emit_p vss npn13G2 Nx=8             ; 8 mA a side, 1 mA per Nx
xre_p    emit_p vss    vss      rppd     w=40u   l=0.5u    ; 5 ohm
xqc_p    out_p  vdd    col_p  vss npn13G2 Nx=8
xl_p     vdd    out_p           inductor_q10 l=780p      ; tunes the output node to 28 GHz

* ------------------------------ n side
xcin_n   in     base_n          cap_cmim w=26u   l=26u     ; 1 pF, sets the power-up time of vb_drv
xrb_n    vb_drv base_n vss      rppd     w=1u    l=3.6u    ; 1 kohm, light load on the input node
xqa_n    col_n  base_n emit_n vss npn13G2 Nx=8             ; 8 mA a side, 1 mA per Nx
xre_n    emit_n vss    vss      rppd     w=40u   l=0.5u    ; 5 ohm
xqc_n    out_n  vdd    col_n  vss npn13G2 Nx=8
xl_n     vdd    out_n           inductor_q10 l=780p      ; tunes the output node to 28 GHz

* ------------------------------ cascode base decoupling
xcdec    vdd    vss             cap_cmim w=52u   l=52u     ; 4 pF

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
