* ----------------------------------------------------------------------------
* vga_input.spice            Coupled, terminated input pair of the VGA
* ----------------------------------------------------------------------------
.subckt vga_input in_p in_n cp cn vb_in vss

* p side
xcin_p    in_p  base_p           cap_cmim w=26u    l=26u     ; 1.0 pF, 5.7 ohm at 28 GHz
xrterm_p  base_p vb_in  vss      rppd     w=8u     l=1.27u   ; 50 ohm including contact heads
xq_p      cp    base_p  emit_p vss npn13G2 Nx=4
xrdeg_p   emit_p vss    vss      rppd     w=20u    l=0.885u  ; 15 ohm, 0.2 mA/um at 4 mA

* n side
xcin_n    in_n  base_n           cap_cmim w=26u    l=26u     ; 1.0 pF, 5.7 ohm at 28 GHz
xrterm_n  base_n vb_in  vss      rppd     w=8u     l=1.27u   ; 50 ohm including contact heads
xq_n      cn    base_n  emit_n vss npn13G2 Nx=4
xrdeg_n   emit_n vss    vss      rppd     w=20u    l=0.885u  ; 15 ohm, 0.2 mA/um at 4 mA

* estimated wire loads
xw_in_p   in_p   vss cparasitic c=3f                       ; 30 um on TopMetal2 from the block's edge
xw_in_n   in_n   vss cparasitic c=3f
xw_base_p base_p vss cparasitic c=2f                       ; 20 um, MIM to termination and base
xw_base_n base_n vss cparasitic c=2f
xw_emit_p emit_p vss cparasitic c=1f                       ; 10 um to the degeneration
xw_emit_n emit_n vss cparasitic c=1f
xw_cp     cp     vss cparasitic c=4f                       ; 40 um on TopMetal1 to the array's spine
xw_cn     cn     vss cparasitic c=4f
xw_vb_in  vb_in  vss cparasitic c=20f                      ; 200 um on Metal2 from the bias block

.ends vga_input
