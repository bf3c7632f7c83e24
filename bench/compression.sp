Honvga compression: 28 GHz tone stepped in amplitude at maximum gain
* ----------------------------------------------------------------------------
* compression.sp             Output 1 dB compression at 28 GHz
* ----------------------------------------------------------------------------
.include core.inc

* Gear's damping at 14 points a period took 4 dB off a small tone, so the
* tone benches integrate by the trapezoidal rule. The rule warps a tone's
* frequency by about 1.6% at a 2.5 ps step, which moved the small level's
* gain by -0.76 to +0.90 dB against AC over the corners, and by less at the
* shorter steps that the truncation error chose for the large levels. The
* step is therefore held at exactly 2.5 ps for every level (trtol=1000 lets
* no truncation error shorten it), and the tone is driven at the frequency
* that the rule maps onto 28 GHz. KLU is set here and not for the whole
* project, because it breaks .noise.
.options method=trap klu trtol=1000

* differential source EMF amp (V peak) into 2 x 50 ohm
.param amp=0.01
.param step=2.5p
.param drive={atan(3.14159265358979*28e9*step)/(3.14159265358979*step)}
vsp sp 0 dc 0 sin(0 {amp/2} {drive}) ac 0.5
vsn sn 0 dc 0 sin(0 {-amp/2} {drive}) ac -0.5
rsp sp in_p 50
rsn sn in_n 50

rload out_p out_n 100
cloadp out_p 0 30f
cloadn out_n 0 30f

.control
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(out_p) v(out_n)

* available input power -25 dBm, then -17 dBm up in 3 dB steps
* The sweep stops once the peak gain is 2 dB under the first level's, because
* the levels beyond cost the most and add nothing. Each level is read from
* 1.1 to 1.6 ns, while the driver's base still settles through 1 kohm and
* 1 pF. At -11 dBm and tt the gain read there was 0.074 dB above its value
* from 7.5 to 8 ns of a level held for 8 ns. Compression rises by only
* 0.17 dB a dB of drive near the 1 dB point, so op1db_dbm reads about 0.3 dB
* high.
let small = 0
foreach level 0 1 2 3 4 5 6 7
  let pin = -25
  if $level > 0
    let pin = -20 + 3*$level
  end
  let volts = sqrt(8*100*1e-3*10^(pin/10))
  alterparam amp=$&volts
  reset
  tran 2.5p 1.6n 0 2.5p
  wrdata compression_level{$level}.txt v(sp) v(sn) v(out_p) v(out_n)
  let late = time ge 1.1n
  let gain = vecmax(abs(v(out_p) - v(out_n)) * late) / vecmax(abs(v(sp) - v(sn)) * late)
  let gain_db = db(gain)
  if $level = 0
    let small = gain_db
  end
  if gain_db < small - 2
    break
  end
end
rusage time tranpoints

* AC reference of the small level
ac lin 1 28e9 28e9
wrdata compression_ac.txt v(sp) v(sn) v(out_p) v(out_n)
.endc
