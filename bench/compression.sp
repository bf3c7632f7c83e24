Honvga compression: 28 GHz tone stepped in amplitude at maximum gain
* ----------------------------------------------------------------------------
* compression.sp             Output 1 dB compression at 28 GHz
* ----------------------------------------------------------------------------
.include core.inc

* Gear's damping at 14 points a period took 4 dB off a small tone, so the
* tone benches integrate by the trapezoidal rule. The tone runs through every
* level, so the step is held at 2.5 ps at the default trtol, which keeps one
* step for every level. At that step the rule shifts the tone's apparent
* frequency by about 1.7%, and where a tighter trtol shortened the step for
* the large levels alone, their gain was read at another point of the tank's
* slope than the small level's: a -35 dBm reference was 0.9 dB above the AC
* gain at ff_hot and 0.75 dB below it at ss_hot. KLU is set here and not for
* the whole project, because it breaks .noise.
.options method=trap klu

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

* available input power -25 dBm, then -17 dBm up in 3 dB steps
* The sweep stops once the peak gain is 2 dB under the first level's, because
* the levels beyond cost the most and add nothing. Large levels take several
* times the points of a small one, so the steps are 3 dB apart. At -9 dBm
* and tt the compression read at this step was 0.017 dB above the one at
* trtol=0.5. Each level is read from 1.1 to 1.6 ns, while the driver's base
* still settles through 1 kohm and 1 pF. At -11 dBm and tt the gain read there is 0.074 dB above its value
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
  tran 1p 1.6n 0 2.5p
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
.endc
