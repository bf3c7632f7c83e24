Honvga array: current steps of the steering array alone
* ----------------------------------------------------------------------------
* array.sp                   Array current steps through the five codes
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- settings
* code 0 to 4 routes 50, 40, 32, 25 and 20 cells
.param code     = 0
.param vl       = {vdd - 0.35}
.param rtank    = {2*3.14159265*28e9*84p*10}   ; inductor_q10 of 84 pH at resonance
.param rswitch  = 1.3k                          ; steering switch, one cell
.param ibias    = 4m
.param rfeed    = 20k                           ; input pair's collector, high impedance

vsupply vdd 0 {vdd}

* ---------------------------------------------------------------- input pair
* Norton feed of each common node: bias and signal from one current source
* and its parallel resistance, so the array alone sets cp and cn.
ifeedp cp 0 dc {ibias} ac 0.5m
ifeedn cn 0 dc {ibias} ac -0.5m
rfeedp cp 0 {rfeed}
rfeedn cn 0 {rfeed}

* ---------------------------------------------------------------- tank
* The tank's resonant resistance at RF, and a choke that holds the collectors
* at vdd as the tank's inductor does.
lchokep vdd op 10n
lchoken vdd on 10n
xblockp op op_tank cap_cmim w=100u l=100u      ; 15 pF, a short at 28 GHz
xblockn on on_tank cap_cmim w=100u l=100u
rtankp op_tank vdd {rtank}
rtankn on_tank vdd {rtank}

* ---------------------------------------------------------------- lines
* Segment k is on when code <= 4 - k (segment 0 always): so at vdd and sd at
* vl, each through the switch resistance of its cell count.
.param on1 = {code <= 3 ? 1 : 0}
.param on2 = {code <= 2 ? 1 : 0}
.param on3 = {code <= 1 ? 1 : 0}
.param on4 = {code <= 0 ? 1 : 0}

vso0 so0_drive 0 {vdd}
vsd0 sd0_drive 0 {vl}
vso1 so1_drive 0 {on1 ? vdd : vl}
vsd1 sd1_drive 0 {on1 ? vl : vdd}
vso2 so2_drive 0 {on2 ? vdd : vl}
vsd2 sd2_drive 0 {on2 ? vl : vdd}
vso3 so3_drive 0 {on3 ? vdd : vl}
vsd3 sd3_drive 0 {on3 ? vl : vdd}
vso4 so4_drive 0 {on4 ? vdd : vl}
vsd4 sd4_drive 0 {on4 ? vl : vdd}

rso0 so0_drive so0 {rswitch/20}
rsd0 sd0_drive sd0 {rswitch/20}
rso1 so1_drive so1 {rswitch/5}
rsd1 sd1_drive sd1 {rswitch/5}
rso2 so2_drive so2 {rswitch/7}
rsd2 sd2_drive sd2 {rswitch/7}
rso3 so3_drive so3 {rswitch/8}
rsd3 sd3_drive sd3 {rswitch/8}
rso4 so4_drive so4 {rswitch/10}
rsd4 sd4_drive sd4 {rswitch/10}

* decoupling, 100 fF a cell on each line
xcso0 so0 0 cap_cmim w={1u*sqrt(66.7*20)} l={1u*sqrt(66.7*20)}
xcsd0 sd0 0 cap_cmim w={1u*sqrt(66.7*20)} l={1u*sqrt(66.7*20)}
xcso1 so1 0 cap_cmim w={1u*sqrt(66.7*5)}  l={1u*sqrt(66.7*5)}
xcsd1 sd1 0 cap_cmim w={1u*sqrt(66.7*5)}  l={1u*sqrt(66.7*5)}
xcso2 so2 0 cap_cmim w={1u*sqrt(66.7*7)}  l={1u*sqrt(66.7*7)}
xcsd2 sd2 0 cap_cmim w={1u*sqrt(66.7*7)}  l={1u*sqrt(66.7*7)}
xcso3 so3 0 cap_cmim w={1u*sqrt(66.7*8)}  l={1u*sqrt(66.7*8)}
xcsd3 sd3 0 cap_cmim w={1u*sqrt(66.7*8)}  l={1u*sqrt(66.7*8)}
xcso4 so4 0 cap_cmim w={1u*sqrt(66.7*10)} l={1u*sqrt(66.7*10)}
xcsd4 sd4 0 cap_cmim w={1u*sqrt(66.7*10)} l={1u*sqrt(66.7*10)}

* ---------------------------------------------------------------- array
xarr cp cn op on so0 so1 so2 so3 so4 sd0 sd1 sd2 sd3 sd4 vdd 0 steering_array

.control
save v(op) v(on)

* ---------------------------------------------------------------- five codes, one draw
* Each step is the previous code's differential output over this code's, in
* dB at every point, and the figure is its largest distance from 2 dB.
set worst = 0
set lowest = 100
set highest = 0
foreach code 0 1 2 3 4
  alterparam code = $code
  reset
  ac lin 31 26.5e9 29.5e9
  let diff = v(on) - v(op)
  if $code > 0
    let step = db({$previous}.diff / diff)
    let error = vecmax(abs(step - 2))
    let low = vecmin(step)
    let high = vecmax(step)
    echo step $code: $&low to $&high dB
    let bound = $worst
    if error > bound
      set worst = "$&error"
    end
    let bound = $lowest
    if low < bound
      set lowest = "$&low"
    end
    let bound = $highest
    if high > bound
      set highest = "$&high"
    end
  end
  set previous = $curplot
end

* ---------------------------------------------------------------- figures
echo step_error_db = $worst
echo step_min_db = $lowest
echo step_max_db = $highest
.endc
.end
