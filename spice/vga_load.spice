* ----------------------------------------------------------------------------
* vga_load.spice             Tuned load of the VGA outputs
* ----------------------------------------------------------------------------
.subckt vga_load op on vdd
xlp op vdd inductor_q10 l=84p   ; resonates about 385 fF on op at 28 GHz
xln on vdd inductor_q10 l=84p
.ends vga_load
