* ----------------------------------------------------------------------------
* vga_load.spice             Tuned load of the VGA outputs
* ----------------------------------------------------------------------------
.subckt vga_load op on vdd vss
xlp op vdd inductor_q10 l=63.5p ; peak 28.4 GHz at tt and 27.3 GHz at ss_hot with the extracted array
xln on vdd inductor_q10 l=63.5p

* estimated wire loads
xw_op op vss cparasitic c=6f     ; 60 um on TopMetal2, array spine to the tank and the driver
xw_on on vss cparasitic c=6f
.ends vga_load
