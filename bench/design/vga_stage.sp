vga_stage: input pair, steering array and load at 28 GHz

* ---------------------------------------------------------------- settings
.param code  = 0
.param vbias = 0.95
.param vloff = {vdd-0.35}

* ---------------------------------------------------------------- source
* 100 ohm differential, 50 ohm a side to vss
vsrcp srcp 0 dc 0 ac  0.5
vsrcn srcn 0 dc 0 ac -0.5
rsrcp srcp in_p 50
rsrcn srcn in_n 50

* ---------------------------------------------------------------- stage
vsupply vdd 0 {vdd}
vbin    vb_in 0 {vbias}
xinput  in_p in_n cp_in cn_in vb_in vb_off vb_in vb_off 0 vdd 0 vga_input
vicp    cp cp_in 0
vicn    cn cn_in 0
xarray  cp cn op on so0 so1 so2 so3 so4 sd0 sd1 sd2 sd3 sd4 vdd 0 steering_array
xload   op on vdd 0 vga_load

* ---------------------------------------------------------------- lines
* Codes 0 to 4 route segments 0 to 4-code to the output.
vso0 so0 0 {vdd}
vsd0 sd0 0 {vloff}
vso1 so1 0 {code <= 3 ? vdd : vloff}
vsd1 sd1 0 {code <= 3 ? vloff : vdd}
vso2 so2 0 {code <= 2 ? vdd : vloff}
vsd2 sd2 0 {code <= 2 ? vloff : vdd}
vso3 so3 0 {code <= 1 ? vdd : vloff}
vsd3 sd3 0 {code <= 1 ? vloff : vdd}
vso4 so4 0 {code <= 0 ? vdd : vloff}
vsd4 sd4 0 {code <= 0 ? vloff : vdd}

* ---------------------------------------------------------------- driver stand-in
vbdrv  vb_drv 0 0.9
xcdp   op drv_p cap_cmim w=25.8u l=25.8u
xcdn   on drv_n cap_cmim w=25.8u l=25.8u
xcinp  drv_p 0 cparasitic c=170f
xcinn  drv_n 0 cparasitic c=170f
rdrvp  drv_p vb_drv 1k
rdrvn  drv_n vb_drv 1k

.control
set num_threads=1
save v(op) v(on) v(in_p) v(in_n) v(srcp) v(srcn) i(vicp) i(vicn)

* ---------------------------------------------------------------- bias trim
* Newton steps on vb_in toward 4.0 mA a side, slope from gm and degeneration
let vb = 0.95
let step = 0
while step < 6
  alterparam vbias = $&vb
  reset
  op
  let ic = (i(vicp) + i(vicn))/2
  let vb = vb + (4m - ic)*22
  let step = step + 1
end
let vga_ic_p_ma = i(vicp)*1e3
let vga_ic_n_ma = i(vicn)*1e3
let vga_ic_ma = ic*1e3
let vga_vb_in_v = v(vb_in)
print vga_ic_p_ma vga_ic_n_ma vga_ic_ma vga_vb_in_v

* ---------------------------------------------------------------- codes
set stepmax = -100
set stepmin = 100
set s11max = -100
set phmax = 0
set phmin = 0
set fpeak = 0
foreach code 0 1 2 3 4
  alterparam code = $code
  reset
  ac lin 361 10e9 46e9
  let gain = (v(op) - v(on))/(v(srcp) - v(srcn))
  let gdb = db(gain)
  let s11db = db(2*(v(in_p) - v(in_n))/(v(srcp) - v(srcn)) - 1)
  meas ac gain_28ghz_db find gdb at=28e9
  echo "vga_gain{$code}_db = $&gain_28ghz_db"
  meas ac s11_band_db max s11db from=26.5e9 to=29.5e9
  if s11_band_db > $s11max
    set s11max = "$&s11_band_db"
  end
  if $code = 0
    set first = $curplot
    let slope = deriv(gdb)
    meas ac peak_hz when slope=0 fall=1
    set fpeak = "$&peak_hz"
  else
    let stepdb = {$previous}.gdb - gdb
    meas ac step_up_db max stepdb from=26.5e9 to=29.5e9
    meas ac step_down_db min stepdb from=26.5e9 to=29.5e9
    if step_up_db > $stepmax
      set stepmax = "$&step_up_db"
    end
    if step_down_db < $stepmin
      set stepmin = "$&step_down_db"
    end
    let relative = 180/pi*ph(gain/{$first}.gain)
    meas ac phase_28ghz_deg find relative at=28e9
    if phase_28ghz_deg > $phmax
      set phmax = "$&phase_28ghz_deg"
    end
    if phase_28ghz_deg < $phmin
      set phmin = "$&phase_28ghz_deg"
    end
  end
  set previous = $curplot
end

* ---------------------------------------------------------------- figures
let vga_step_max_db = $stepmax
let vga_step_min_db = $stepmin
let vga_phase_spread_deg = $phmax - $phmin
let vga_s11_db = $s11max
let vga_peak_ghz = $fpeak/1e9
print vga_step_max_db vga_step_min_db vga_phase_spread_deg vga_s11_db vga_peak_ghz
.endc
.end
