* ----------------------------------------------------------------------------
* level_shifter.spice        Logic to vdd level shifter, one bit
* ----------------------------------------------------------------------------
.subckt level_shifter in out out_b vdd_logic vdd vss route=6f

* input inverter on vdd_logic
xinv_n    in_b   in     vss       vss       sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u  pd=2.16u
xinv_p    in_b   in     vdd_logic vdd_logic sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u  pd=2.92u

* cross-coupled latch
xdown     hold   in_b   vss       vss       sg13_hv_nmos w=8u    l=0.45u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u ; 1.08 V gate drive at slow, cold NMOS still flips the latch
xdown_b   hold_b in     vss       vss       sg13_hv_nmos w=8u    l=0.45u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u ; 1.08 V gate drive at slow, cold NMOS still flips the latch
xup       hold   hold_b vdd       vdd       sg13_hv_pmos w=0.6u  l=0.45u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  ; about 1/12 of xdown, so the latch flips down to 0.95 V of logic
xup_b     hold_b hold   vdd       vdd       sg13_hv_pmos w=0.6u  l=0.45u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  ; about 1/12 of xdown_b, so the latch flips down to 0.95 V of logic

* out buffer
xbuf_n1   mid    hold   vss       vss       sg13_hv_nmos w=1.5u  l=0.45u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xbuf_p1   mid    hold   vdd       vdd       sg13_hv_pmos w=3u    l=0.45u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xbuf_n2   out    mid    vss       vss       sg13_hv_nmos w=6u    l=0.45u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u ; about 20 hv gates and wire, 0.2 pF
xbuf_p2   out    mid    vdd       vdd       sg13_hv_pmos w=12u   l=0.45u as=4.08p  ad=4.08p  ps=24.68u pd=24.68u

* out_b buffer
xbufb_n1  mid_b  hold_b vss       vss       sg13_hv_nmos w=1.5u  l=0.45u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xbufb_p1  mid_b  hold_b vdd       vdd       sg13_hv_pmos w=3u    l=0.45u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xbufb_n2  out_b  mid_b  vss       vss       sg13_hv_nmos w=6u    l=0.45u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u ; about 20 hv gates and wire, 0.2 pF
xbufb_p2  out_b  mid_b  vdd       vdd       sg13_hv_pmos w=12u   l=0.45u as=4.08p  ad=4.08p  ps=24.68u pd=24.68u

* estimated wire loads
* route is the output line to the gates that the bit drives, 60 um to one
* steering switch and 300 um for bias_en_h, which reaches every switch.
xw_in     in     vss cparasitic c=10f        ; 100 um on Metal2 from the sequencer
xw_out    out    vss cparasitic c={route}
xw_out_b  out_b  vss cparasitic c={route}

.ends level_shifter
