* ----------------------------------------------------------------------------
* fine_switch.spice          Line drivers of the fine and bias sections
* ----------------------------------------------------------------------------
.subckt fine_switch fine_on fine_dump en_h en_hb vb_in vb_off vdd vss

* ------------------------------ fine = 0: fine_on at vb_in, fine_dump at vb_off
* The lines sit a Vbe above vss, where an NMOS or a PMOS alone passes them
* weakly at slow, cold corners, so each level goes through a transmission
* gate. Its drop under the sections' base current must stay far below their
* 60 mV of degeneration, because the signal sections' base resistors return
* to vb_in directly.
xn_on_hi   fine_on   en_hb vb_in  vss sg13_hv_nmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=23u pd=23u
xp_on_hi   fine_on   en_h  vb_in  vdd sg13_hv_pmos w=20u l=0.4u  ng=4 as=3.8p ad=3.8p ps=23u pd=23u
xn_dump_lo fine_dump en_hb vb_off vss sg13_hv_nmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=23u pd=23u
xp_dump_lo fine_dump en_h  vb_off vdd sg13_hv_pmos w=20u l=0.4u  ng=4 as=3.8p ad=3.8p ps=23u pd=23u

* ------------------------------ fine = 1: levels swapped
xn_on_lo   fine_on   en_h  vb_off vss sg13_hv_nmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=23u pd=23u
xp_on_lo   fine_on   en_hb vb_off vdd sg13_hv_pmos w=20u l=0.4u  ng=4 as=3.8p ad=3.8p ps=23u pd=23u
xn_dump_hi fine_dump en_h  vb_in  vss sg13_hv_nmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=23u pd=23u
xp_dump_hi fine_dump en_hb vb_in  vdd sg13_hv_pmos w=20u l=0.4u  ng=4 as=3.8p ad=3.8p ps=23u pd=23u

* ------------------------------ line decoupling
xcon   fine_on   vss cap_cmim w=18u l=18u     ; 0.5 pF
xcdump fine_dump vss cap_cmim w=18u l=18u

* ------------------------------ estimated wire loads
xw_en   en_h  vss cparasitic c=6f             ; 60 um on Metal2 from the level shifter
xw_enb  en_hb vss cparasitic c=6f
xw_vbin vb_in vss cparasitic c=5f             ; 50 um on Metal2 to the input pair's reference node

.ends fine_switch
