* ----------------------------------------------------------------------------
* steering_switch.spice      Line drivers of one steering segment
* ----------------------------------------------------------------------------
.subckt steering_switch so sd en_h en_hb bias_en_h vdd vl vss cells=10

* ------------------------------ sizes
* Pass devices, gates and decoupling scale with the segment's cell count, so
* every steering base sees the same impedance whatever its segment.
.param wpass   = {8u*cells}              ; 1.3 kohm a cell at vl
.param ngpass  = {2*cells}
.param apass   = {0.19u*wpass}
.param ppass   = {wpass+0.76u*ngpass}
.param wlogic  = {2u*cells}
.param nglogic = {cells}
.param alogic  = {0.19u*wlogic}
.param plogic  = {wlogic+0.76u*nglogic}
.param side    = {1u*sqrt(66.7*cells)}   ; 100 fF a cell on each line

* ------------------------------ gate logic
* gate_on is low when en_h and bias_en_h are high, gate_off when en_hb and
* bias_en_h are high. Both stay high in power-down, leaving the lines to the
* clamps.
xpa_on    gate_on  en_h      vdd     vdd sg13_hv_pmos w={wlogic} l=0.4u  ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xpb_on    gate_on  bias_en_h vdd     vdd sg13_hv_pmos w={wlogic} l=0.4u  ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xna_on    gate_on  en_h      stack_on vss sg13_hv_nmos w={wlogic} l=0.45u ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xnb_on    stack_on bias_en_h vss     vss sg13_hv_nmos w={wlogic} l=0.45u ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}

xpa_off   gate_off en_hb     vdd     vdd sg13_hv_pmos w={wlogic} l=0.4u  ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xpb_off   gate_off bias_en_h vdd     vdd sg13_hv_pmos w={wlogic} l=0.4u  ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xna_off   gate_off en_hb     stack_off vss sg13_hv_nmos w={wlogic} l=0.45u ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xnb_off   stack_off bias_en_h vss    vss sg13_hv_nmos w={wlogic} l=0.45u ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}

* ------------------------------ pass devices
xpso_high so gate_on  vdd vdd sg13_hv_pmos w={wpass} l=0.4u ng={ngpass} as={apass} ad={apass} ps={ppass} pd={ppass}
xpso_low  so gate_off vl  vdd sg13_hv_pmos w={wpass} l=0.4u ng={ngpass} as={apass} ad={apass} ps={ppass} pd={ppass}
xpsd_high sd gate_off vdd vdd sg13_hv_pmos w={wpass} l=0.4u ng={ngpass} as={apass} ad={apass} ps={ppass} pd={ppass}
xpsd_low  sd gate_on  vl  vdd sg13_hv_pmos w={wpass} l=0.4u ng={ngpass} as={apass} ad={apass} ps={ppass} pd={ppass}

* ------------------------------ line decoupling
xcso so vss cap_cmim w={side} l={side}
xcsd sd vss cap_cmim w={side} l={side}

.ends steering_switch
