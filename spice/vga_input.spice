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

.ends vga_input
