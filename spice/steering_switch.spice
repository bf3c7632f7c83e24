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
* A pull-up lets go only once its line's pull-down gate has fallen. Released
* first, it kicked the floating line about 60 mV over vdd, and the segment
* took the whole array's current for half a nanosecond. In power-down
* bias_en_h releases every line at once, leaving them to the clamps.
xpa_dn_so dn_so   en_hb     vdd     vdd sg13_hv_pmos w={wlogic} l=0.4u  ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xpb_dn_so dn_so   bias_en_h vdd     vdd sg13_hv_pmos w={wlogic} l=0.4u  ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xna_dn_so dn_so   en_hb     stack_1 vss sg13_hv_nmos w={wlogic} l=0.45u ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xnb_dn_so stack_1 bias_en_h vss     vss sg13_hv_nmos w={wlogic} l=0.45u ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}

xpa_dn_sd dn_sd   en_h      vdd     vdd sg13_hv_pmos w={wlogic} l=0.4u  ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xpb_dn_sd dn_sd   bias_en_h vdd     vdd sg13_hv_pmos w={wlogic} l=0.4u  ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xna_dn_sd dn_sd   en_h      stack_2 vss sg13_hv_nmos w={wlogic} l=0.45u ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xnb_dn_sd stack_2 bias_en_h vss     vss sg13_hv_nmos w={wlogic} l=0.45u ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}

xpa_up_so up_so   dn_so     vdd     vdd sg13_hv_pmos w={wlogic} l=0.4u  ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xpb_up_so up_so   bias_en_h vdd     vdd sg13_hv_pmos w={wlogic} l=0.4u  ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xna_up_so up_so   dn_so     stack_3 vss sg13_hv_nmos w={wlogic} l=0.45u ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xnb_up_so stack_3 bias_en_h vss     vss sg13_hv_nmos w={wlogic} l=0.45u ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}

xpa_up_sd up_sd   dn_sd     vdd     vdd sg13_hv_pmos w={wlogic} l=0.4u  ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xpb_up_sd up_sd   bias_en_h vdd     vdd sg13_hv_pmos w={wlogic} l=0.4u  ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xna_up_sd up_sd   dn_sd     stack_4 vss sg13_hv_nmos w={wlogic} l=0.45u ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}
xnb_up_sd stack_4 bias_en_h vss     vss sg13_hv_nmos w={wlogic} l=0.45u ng={nglogic} as={alogic} ad={alogic} ps={plogic} pd={plogic}

* ------------------------------ pass devices
xpso_high so up_so vdd vdd sg13_hv_pmos w={wpass} l=0.4u ng={ngpass} as={apass} ad={apass} ps={ppass} pd={ppass}
xpso_low  so dn_so vl  vdd sg13_hv_pmos w={wpass} l=0.4u ng={ngpass} as={apass} ad={apass} ps={ppass} pd={ppass}
xpsd_high sd up_sd vdd vdd sg13_hv_pmos w={wpass} l=0.4u ng={ngpass} as={apass} ad={apass} ps={ppass} pd={ppass}
xpsd_low  sd dn_sd vl  vdd sg13_hv_pmos w={wpass} l=0.4u ng={ngpass} as={apass} ad={apass} ps={ppass} pd={ppass}

* ------------------------------ line decoupling
xcso so vss cap_cmim w={side} l={side}
xcsd sd vss cap_cmim w={side} l={side}

* ------------------------------ estimated wire loads
xw_so so vss cparasitic c=4f      ; 40 um on Metal2 to the array's edge
xw_sd sd vss cparasitic c=4f

.ends steering_switch
