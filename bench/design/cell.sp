cell: collector capacitance of one steering cell, on and off

* ---------------------------------------------------------------- settings
.param state = 1
.param vloff = {vdd-0.35}

vsupply vdd 0 {vdd}
vso so 0 {state ? vdd : vloff}
vsd sd 0 {state ? vloff : vdd}

* ---------------------------------------------------------------- cell, p side
* op is driven at 28 GHz through its own source, so its current is the
* cell's collector admittance. cp carries the 80 uA of one cell.
vop    op 0 dc {vdd} ac 1
icell  cp 0 80u
xout   op  so cp 0 npn13G2 Nx=1
xdump  vdd sd cp 0 npn13G2 Nx=1
xdummy op  sd sd 0 npn13G2 Nx=1

* ---------------------------------------------------------------- same cell without its dummy
vbare   op_bare 0 dc {vdd} ac 1
icbare  cp_bare 0 80u
xoutb   op_bare so cp_bare 0 npn13G2 Nx=1
xdumpb  vdd sd cp_bare 0 npn13G2 Nx=1

.control
set num_threads=1
save i(vop) i(vbare)

* ---------------------------------------------------------------- both states
foreach state 1 0
  alterparam state = $state
  reset
  ac lin 1 28e9 28e9
  let cop = real(-imag(i(vop))/(2*pi*frequency))*1e15
  let cbare = real(-imag(i(vbare))/(2*pi*frequency))*1e15
  if $state = 1
    let cell_cop_on_ff = cop
    let cell_bare_on_ff = cbare
    set conplot = $curplot
  else
    let cell_cop_off_ff = cop
    let cell_bare_off_ff = cbare
  end
end

* ---------------------------------------------------------------- figures
let cell_cop_on_ff = {$conplot}.cell_cop_on_ff
let cell_bare_on_ff = {$conplot}.cell_bare_on_ff
let cell_cop_delta_ff = cell_cop_on_ff - cell_cop_off_ff
let cell_bare_delta_ff = cell_bare_on_ff - cell_bare_off_ff
print cell_cop_on_ff cell_cop_off_ff cell_cop_delta_ff
print cell_bare_on_ff cell_bare_off_ff cell_bare_delta_ff
.endc
.end
