* ----------------------------------------------------------------------------
* vga.spice                  Current-steering VGA: input, array, load
* ----------------------------------------------------------------------------
.subckt vga in_p in_n op on so0 so1 so2 so3 so4 sd0 sd1 sd2 sd3 sd4 vb_in vb_off fine_on fine_dump vsw vdd vss
xin   in_p in_n cp cn vb_in vb_off fine_on fine_dump vsw vdd vss    vga_input
xarr  cp cn op on so0 so1 so2 so3 so4 sd0 sd1 sd2 sd3 sd4 vdd vss   steering_array
xload op on vdd vss                                                 vga_load
.ends vga
