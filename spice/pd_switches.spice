* ----------------------------------------------------------------------------
* pd_switches.spice          Power-down clamps of bias nodes and lines
* ----------------------------------------------------------------------------
.subckt pd_switches bias_en_hb iref mirror vb_in vb_drv so0 so1 so2 so3 so4 sd0 sd1 sd2 sd3 sd4 vss

* ------------------------------ reference and mirror
xniref   iref   bias_en_hb vss vss sg13_hv_nmos w=10u l=0.45u as=3.8p ad=3.8p ps=20.8u pd=20.8u ; sinks the bench's 100 uA
xnmirror mirror bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u

* ------------------------------ bias outputs
xnvbin   vb_in  bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u
xnvbdrv  vb_drv bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u

* ------------------------------ steering lines
xnso0    so0    bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u
xnso1    so1    bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u
xnso2    so2    bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u
xnso3    so3    bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u
xnso4    so4    bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u
xnsd0    sd0    bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u
xnsd1    sd1    bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u
xnsd2    sd2    bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u
xnsd3    sd3    bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u
xnsd4    sd4    bias_en_hb vss vss sg13_hv_nmos w=2u  l=0.45u as=0.76p ad=0.76p ps=4.8u pd=4.8u

.ends pd_switches
