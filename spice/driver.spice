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

.ends driver
