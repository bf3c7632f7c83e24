* ----------------------------------------------------------------------------
* split_core.inc             Analog core with probes between the stages
* ----------------------------------------------------------------------------
.include ../spice/vga.spice

* supplies and reference
vvdd  vdd  0 {vdd}
vvdl  vdd_logic 0 {vdd_logic}
vref  vref 0 {vdd}
iiref vref iref 100u

* control lines at the level shifters' output levels
* code 0 to 4 routes 50, 40, 32, 25 and 20 cells, fine = 1 takes 1 dB and
* att = 1 puts the attenuator in
.param code=0 fine=0 att=0
vbias  bias_en_h  0 {vdd}
vbiasb bias_en_hb 0 0
ven0   en_h0  0 {vdd}
venb0  en_hb0 0 0
ven1   en_h1  0 {code <= 3 ? vdd : 0}
venb1  en_hb1 0 {code <= 3 ? 0 : vdd}
ven2   en_h2  0 {code <= 2 ? vdd : 0}
venb2  en_hb2 0 {code <= 2 ? 0 : vdd}
ven3   en_h3  0 {code <= 1 ? vdd : 0}
venb3  en_hb3 0 {code <= 1 ? 0 : vdd}
ven4   en_h4  0 {code <= 0 ? vdd : 0}
venb4  en_hb4 0 {code <= 0 ? 0 : vdd}
venf   en_hf  0 {fine ? vdd : 0}
venbf  en_hbf 0 {fine ? 0 : vdd}
vatt   att_en 0 {att ? vdd_logic : 0}

* bias, power-down clamps, steering and fine switches, replica loop
xbias iref vb_in vb_drv vl mirror pgate vdd 0                                    bias
xpd   bias_en_h bias_en_hb iref mirror pgate vb_in vb_drv so0 so1 so2 so3 so4 sd0 sd1 sd2 sd3 sd4 vdd 0  pd_switches
xsw0  so0 sd0 en_h0 en_hb0 bias_en_h vdd vl 0  steering_switch cells=20
xsw1  so1 sd1 en_h1 en_hb1 bias_en_h vdd vl 0  steering_switch cells=5
xsw2  so2 sd2 en_h2 en_hb2 bias_en_h vdd vl 0  steering_switch cells=7
xsw3  so3 sd3 en_h3 en_hb3 bias_en_h vdd vl 0  steering_switch cells=8
xsw4  so4 sd4 en_h4 en_hb4 bias_en_h vdd vl 0  steering_switch cells=10
xfsw  fine_on fine_dump en_hf en_hbf vb_in vb_off vdd 0                          fine_switch
xloop von von vsw mirror bias_en_hb vdd vdd_logic 0                               ron_loop

* attenuator, its output current probes and the split node att_p/att_n
xatt   in_p in_n ao_p ao_n att_en von vsw 0                                      attenuator
vatt_p ao_p att_p 0
vatt_n ao_n att_n 0

* VGA stage between its own input probes and its output probes, and the
* split node jp/jn
vvin_p att_p vi_p 0
vvin_n att_n vi_n 0
xvga   vi_p vi_n op on so0 so1 so2 so3 so4 sd0 sd1 sd2 sd3 sd4 vb_in vb_off fine_on fine_dump vsw vdd 0  vga
vvga_p op jp 0
vvga_n on jn 0

* driver stage behind its own input current probes
* Probes between the driver and its load made the operating point of codes 2
* and 3 fall back to true gmin stepping at ff_cold (five times the CPU), so
* the output current is taken from the load's own elements instead.
vdrv_p jp dp 0
vdrv_n jn dn 0
xdrv   dp dn out_p out_n vb_drv vdd 0                                          driver

* power amplifier input as the load
rload  out_p out_n 100
cloadp out_p 0 30f
cloadn out_n 0 30f
