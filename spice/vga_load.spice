* ----------------------------------------------------------------------------
* vga_load.spice             Tuned load of the VGA outputs
* ----------------------------------------------------------------------------
.subckt vga_load op on vdd vss
xlp op vdd inductor_q10 l=62p   ; about 520 fF on the extracted op, peak 28.5 GHz at tt and 27.3 GHz at ss_hot
xln on vdd inductor_q10 l=62p

* estimated wire loads
xw_op op vss cparasitic c=6f     ; 60 um on TopMetal2, array spine to the tank and the driver
xw_on on vss cparasitic c=6f
.ends vga_load
