* ----------------------------------------------------------------------------
* pd_switches.spice          Power-down clamps of bias nodes and lines
* ----------------------------------------------------------------------------
.subckt pd_switches bias_en_h bias_en_hb iref mirror pgate vb_in vb_drv so0 so1 so2 so3 so4 sd0 sd1 sd2 sd3 sd4 vdd vss

* ------------------------------ reference and mirror
xniref   iref   bias_en_hb vss vss sg13_hv_nmos w=10u l=0.45u as=3.8p ad=3.8p ps=20.8u pd=20.8u ; sinks the bench's 100 uA
xnmirror mirror bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u
xppgate  pgate  bias_en_h  vdd vdd sg13_hv_pmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u ; else the PMOS mirror decays in subthreshold into the clamped nodes

* ------------------------------ bias outputs
xnvbin   vb_in  bias_en_hb vss vss sg13_hv_nmos w=10u l=0.45u as=3.8p  ad=3.8p  ps=20.8u pd=20.8u ; empties vb_in and both input MIMs in about 1 ns
xnvbdrv  vb_drv bias_en_hb vss vss sg13_hv_nmos w=10u l=0.45u as=3.8p  ad=3.8p  ps=20.8u pd=20.8u

* ------------------------------ steering lines
xnso0    so0    bias_en_hb vss vss sg13_hv_nmos w=10u l=0.45u as=3.8p ad=3.8p ps=20.8u pd=20.8u ; 0.5 um a cell, so every line empties in about 1 ns
xnso1    so1    bias_en_hb vss vss sg13_hv_nmos w=2.5u l=0.45u as=0.95p ad=0.95p ps=5.8u pd=5.8u
xnso2    so2    bias_en_hb vss vss sg13_hv_nmos w=3.5u l=0.45u as=1.33p ad=1.33p ps=7.8u pd=7.8u
xnso3    so3    bias_en_hb vss vss sg13_hv_nmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.8u pd=8.8u
xnso4    so4    bias_en_hb vss vss sg13_hv_nmos w=5u l=0.45u as=1.9p ad=1.9p ps=10.8u pd=10.8u
xnsd0    sd0    bias_en_hb vss vss sg13_hv_nmos w=10u l=0.45u as=3.8p ad=3.8p ps=20.8u pd=20.8u
xnsd1    sd1    bias_en_hb vss vss sg13_hv_nmos w=2.5u l=0.45u as=0.95p ad=0.95p ps=5.8u pd=5.8u
xnsd2    sd2    bias_en_hb vss vss sg13_hv_nmos w=3.5u l=0.45u as=1.33p ad=1.33p ps=7.8u pd=7.8u
xnsd3    sd3    bias_en_hb vss vss sg13_hv_nmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.8u pd=8.8u
xnsd4    sd4    bias_en_hb vss vss sg13_hv_nmos w=5u l=0.45u as=1.9p ad=1.9p ps=10.8u pd=10.8u

* ------------------------------ estimated wire loads
* The clamps sit beside the nodes they hold, so their gate lines run the
* length of the block.
xw_en_hb  bias_en_hb vss cparasitic c=30f                  ; 300 um on Metal2 past every clamp

.ends pd_switches
