Level shifter delay and static current
* ----------------------------------------------------------------------------
* level_shifter.sp           Level shifter delay and static current
* ----------------------------------------------------------------------------

* supplies
vdd       vdd       0  {vdd}
vload     vload     0  {vdd}
vlogic    vdd_logic 0  {vdd_logic}

* drive
vsource   source    0  pulse(0 {vdd_logic} 5n 70p 70p 15n 40n)
rsource   source    drive  1k
xdriver   in        drive  vdd_logic 0  sg13g2_buf_1

* shifter
xdut      in  out  out_b  vdd_logic  vdd  0  level_shifter

* load on out
* Ten hv NMOS and ten hv PMOS gates of the steering switches' size, plus wire.
xload_n   0      out    0      0      sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10
xload_p   vload  out    vload  vload  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10
xwire     out    0      cparasitic c=20f

* load on out_b
xloadb_n  0      out_b  0      0      sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10
xloadb_p  vload  out_b  vload  vload  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10
xwireb    out_b  0      cparasitic c=20f

.control
set num_threads=1
save v(in) v(out) v(vdd) v(vdd_logic) i(vdd)
tran 2p 36n

* thresholds from the supplies
let half_logic = v(vdd_logic)[0] / 2
let half_vdd   = v(vdd)[0] / 2
meas tran in_rise  when v(in)=$&half_logic  rise=1
meas tran out_rise when v(out)=$&half_vdd   rise=1
meas tran in_fall  when v(in)=$&half_logic  fall=1
meas tran out_fall when v(out)=$&half_vdd   fall=1

* static current, in high and in low
meas tran idd_high avg i(vdd) from=15n to=19.5n
meas tran idd_low  avg i(vdd) from=30n to=35n

let ls_rise_ps   = (out_rise - in_rise) * 1e12
let ls_fall_ps   = (out_fall - in_fall) * 1e12
let ls_static_ua = max(abs(idd_high), abs(idd_low)) * 1e6
print ls_rise_ps ls_fall_ps ls_static_ua
.endc

.end
