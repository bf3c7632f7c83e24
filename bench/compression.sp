Honvga compression: 28 GHz tone stepped in amplitude at maximum gain
* ----------------------------------------------------------------------------
* compression.sp             Output 1 dB compression at 28 GHz
* ----------------------------------------------------------------------------
.include core.inc

* Gear's damping at 14 points a period took 4 dB off a small tone, so the
* tone benches integrate by the trapezoidal rule.
.options method=trap

* differential source EMF amp (V peak) into 2 x 50 ohm
.param amp=0.01
vsp sp 0 dc 0 sin(0 {amp/2} 28e9)
vsn sn 0 dc 0 sin(0 {-amp/2} 28e9)
rsp sp in_p 50
rsn sn in_n 50

rload out_p out_n 100
cloadp out_p 0 30f
cloadn out_n 0 30f

.control
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(out_p) v(out_n)

* available input power from -35 to -3 dBm
foreach level 0 1 2 3 4 5 6 7 8 9 10
  let pin = -35
  if $level > 0
    let pin = -23 + 2*$level
  end
  let volts = sqrt(8*100*1e-3*10^(pin/10))
  alterparam amp=$&volts
  reset
  tran 1p 1.6n 0 2.5p
  wrdata compression_level{$level}.txt v(sp) v(sn) v(out_p) v(out_n)
end
.endc
