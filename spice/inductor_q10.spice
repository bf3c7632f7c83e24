* ----------------------------------------------------------------------------
* inductor_q10.spice         Lumped inductor with Q of 10 at 28 GHz
* ----------------------------------------------------------------------------
.subckt inductor_q10 a b l=80p
l1 a mid {l}
r1 mid b {2*3.14159265*28e9*l/10}
.ends inductor_q10
