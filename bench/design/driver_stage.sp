driver_stage: bias, driver and power-down clamps at 28 GHz

* ---------------------------------------------------------------- settings
.param pdon  = 0
.param swing = 0

* ---------------------------------------------------------------- supplies
vvdd    vdd        0      {vdd}
varray  array      0      {vdd-0.95}
iiref   vdd        iref   100u
vpd     bias_en_hb 0      pwl(0 0 20n 0 20.2n {pdon*vdd} 3u {pdon*vdd} 3.0002u 0)
vpdh    bias_en_h  0      pwl(0 {vdd} 20n {vdd} 20.2n {(1-pdon)*vdd} 3u {(1-pdon)*vdd} 3.0002u {vdd})

* ---------------------------------------------------------------- blocks
vmbias  vdd  vdd_bias 0
vmdrv   vdd  vdd_drv  0
xbias   iref vb_in vb_drv vl mirror pgate vdd_bias 0                                    bias
xpd     bias_en_h bias_en_hb iref mirror pgate vb_in vb_drv so0 so1 so2 so3 so4 sd0 sd1 sd2 sd3 sd4 vdd_bias 0  pd_switches
xdrv    ip in out_p out_n vb_drv vdd_drv 0                                            driver

* ---------------------------------------------------------------- VGA output stand-in
* 100 ohm differential source on the VGA's load tank and node capacitance
vsp     srcp vdd   dc 0 ac  0.5 sin(0 {swing} 28e9 0 0 0)
vsn     srcn vdd   dc 0 ac -0.5 sin(0 {swing} 28e9 0 0 180)
rsp     srcp ip    50
rsn     srcn in    50
xlip    vdd  ip    inductor_q10 l=80p
xlin    vdd  in    inductor_q10 l=80p
cip     ip   0     250f
cin     in   0     250f

* ---------------------------------------------------------------- load
rload   out_p out_n 100
coutp   out_p 0     30f
coutn   out_n 0     30f

* ---------------------------------------------------------------- input pair
* Both sides load vb_in with their base current. Collectors are held at the
* array's emitter level.
vmin    array  col_in  0
xqin     col_in   base_in  emit_in  0 npn13G2 Nx=4
xrdegin  emit_in  0        0          rppd w=20u l=0.885u
xrtin    base_in  vb_in    0          rppd w=8u  l=1.27u
xqin2    array    base_in2 emit_in2 0 npn13G2 Nx=4
xrdegin2 emit_in2 0        0          rppd w=20u l=0.885u
xrtin2   base_in2 vb_in    0          rppd w=8u  l=1.27u

* ---------------------------------------------------------------- line stand-ins
xcvl    vl  0 cap_cmim w=57.7u l=57.7u
rso0    so0 0 10meg
rso1    so1 0 10meg
rso2    so2 0 10meg
rso3    so3 0 10meg
rso4    so4 0 10meg
rsd0    sd0 0 10meg
rsd1    sd1 0 10meg
rsd2    sd2 0 10meg
rsd3    sd3 0 10meg
rsd4    sd4 0 10meg

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
op
let drv_ic_ma  = i(vmdrv)*1e3/2
let in_ic_ma   = i(vmin)*1e3
let bias_ma    = (i(vmbias) + 100u)*1e3
let total_ma   = -i(vvdd)*1e3 - i(varray)*1e3
let vl_drop_v  = v(vdd) - v(vl)
let vb_in_v    = v(vb_in)
let vb_drv_v   = v(vb_drv)
let drv_target = 0.98*i(vmdrv)
let in_target  = 0.98*i(vmin)
set drv_target = "$&drv_target"
set in_target  = "$&in_target"
print drv_ic_ma in_ic_ma bias_ma total_ma vl_drop_v vb_in_v vb_drv_v

* ---------------------------------------------------------------- gain
save v(ip) v(in) v(out_p) v(out_n) v(srcp) v(srcn)
ac lin 401 10e9 50e9
let gain   = (v(out_p) - v(out_n))/(v(ip) - v(in))
let gdb    = db(gain)
let slope  = deriv(gdb)
let source = mag((v(out_p) - v(out_n))/(v(srcp) - v(srcn)))
meas ac drv_gain_db find gdb at=28e9
meas ac drv_peak_hz when slope=0 fall=1
meas ac source_gain_vv find source at=28e9
let drv_peak_ghz = drv_peak_hz/1e9
print drv_gain_db drv_peak_ghz

* ---------------------------------------------------------------- headroom
* Source amplitude for 0.224 V peak a side at the load, the 0 dBm compression
* level, so the HBT terminals are seen at the bottom of the swing.
let amplitude = 0.2236/source_gain_vv
alterparam swing = $&amplitude
reset
save xdrv.col_p xdrv.base_p xdrv.emit_p xdrv.col_n xdrv.base_n xdrv.emit_n xdrv.vb_cas out_p out_n vdd
+ iref mirror xbias.eref pgate xbias.efeed vl xbias.evl vb_in xbias.brin xbias.erin
+ vb_drv xbias.brdrv xbias.erdrv col_in base_in emit_in array base_in2 emit_in2
tran 0.5p 2n 1n
let vce_qa_p   = v(xdrv.col_p) - v(xdrv.emit_p)
let vce_qa_n   = v(xdrv.col_n) - v(xdrv.emit_n)
let vce_qc_p   = v(out_p) - v(xdrv.col_p)
let vce_qc_n   = v(out_n) - v(xdrv.col_n)
let vce_qref   = v(iref) - v(xbias.eref)
let vce_qfeed  = v(pgate) - v(xbias.efeed)
let vce_qvl    = v(vl) - v(xbias.evl)
let vce_qrin   = v(vb_in) - v(xbias.erin)
let vce_qrdrv  = v(vb_drv) - v(xbias.erdrv)
let vce_qin    = v(col_in) - v(emit_in)
let vce_qin2   = v(array) - v(emit_in2)
let vbc_qa_p   = v(xdrv.base_p) - v(xdrv.col_p)
let vbc_qa_n   = v(xdrv.base_n) - v(xdrv.col_n)
let vbc_qc_p   = v(xdrv.vb_cas) - v(out_p)
let vbc_qc_n   = v(xdrv.vb_cas) - v(out_n)
let vbc_qref   = v(mirror) - v(iref)
let vbc_qfeed  = v(mirror) - v(pgate)
let vbc_qvl    = v(mirror) - v(vl)
let vbc_qrin   = v(xbias.brin) - v(vb_in)
let vbc_qrdrv  = v(xbias.brdrv) - v(vb_drv)
let vbc_qin    = v(base_in) - v(col_in)
let vbc_qin2   = v(base_in2) - v(array)
let vce_min_v  = 10
let vbc_max_v  = -10
foreach device qa_p qa_n qc_p qc_n qref qfeed qvl qrin qrdrv qin qin2
  let low = vecmin(vce_{$device})
  let high = vecmax(vbc_{$device})
  if low < vce_min_v
    let vce_min_v = low
  end
  if high > vbc_max_v
    let vbc_max_v = high
  end
end
let vce_cas_max_v = vecmax(vce_qc_p)
print vce_min_v vbc_max_v vce_cas_max_v

* ---------------------------------------------------------------- power-down
* bias_en_hb is high from 20 ns to 3 us. The off level's decoupling charges to
* vdd through its resistor, so the current is taken after 2.5 us. Release is
* timed to 98 % of the powered stage currents.
alterparam swing = 0
alterparam pdon = 1
reset
save vvdd#branch vmdrv#branch vmin#branch
tran 2n 3.2u
meas tran pd_supply_a avg vvdd#branch from=2.5u to=3u
let pd_current_ua = (-pd_supply_a - 100u)*1e6
meas tran drv_up_s when vmdrv#branch=$drv_target rise=1 from=3u
meas tran in_up_s when vmin#branch=$in_target rise=1 from=3u
let powerup_ns = (max(drv_up_s, in_up_s) - 3u)*1e9
print pd_current_ua powerup_ns
.endc
.end
