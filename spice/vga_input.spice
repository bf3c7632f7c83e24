* ----------------------------------------------------------------------------
* vga_input.spice            Coupled, terminated input pair of nine sections
* ----------------------------------------------------------------------------
.subckt vga_input in_p in_n cp cn vb_in vb_off fine_on fine_dump vsw vdd vss

* ------------------------------ off level of the section bases
* Each section is a pair with a common degeneration: the device on cp takes
* the signal through its own MIM and its base bias through 10 kohm, the
* device on vdd has its base on a quiet line. The device whose base sits at
* vb_off, 0.29 V lower, carries no current. A steering pair stacked on a
* section cannot be used, because cp sits a Vbe below vdd.
xroff_top vb_in  vb_off vss      rppd     w=0.5u   l=28.6u   ; 15 kohm, vb_off 0.29 V below vb_in
xroff_bot vb_off vss    vss      rppd     w=0.5u   l=67u     ; 35 kohm
xcoff     vb_off vss             cap_cmim w=26u    l=26u     ; 1 pF

* ------------------------------ p side, coupling and termination
* When vb_in rises at power-up, the coupling MIMs lift the attenuator's
* network by about 0.23 V, and the bridge switches lose that much gate
* drive. Through the attenuator's 20 kohm alone the network took about 60 ns
* to return to vsw. A choke from the input to vsw returns it within a few
* nanoseconds, and it takes 8% of the input's tuning from the base inductor.
xcin_p    in_p  base_p          cap_cmim w=26u    l=26u     ; 1.0 pF, 5.7 ohm at 28 GHz
xrterm_p  base_p vb_in  vss      rppd     w=5.08u  l=1u      ; 65 ohm, 1 um long as the attenuator's rppd
xlin_p    base_p vb_in           inductor_q10 l=249p        ; with xldc_p tunes out the base capacitance, above the band's centre for S11 at 33 GHz
xldc_p    in_p   vsw             inductor_q10 l=3n          ; DC feed of the attenuator's network, 8% of the tuning

* ------------------------------ p side, signal section 1
xqa_p1   cp       ba_p1    e_p1   vss npn13G2 Nx=1
xqb_p1   vdd      vb_off   e_p1   vss npn13G2 Nx=1
xrdeg_p1   e_p1    vss     vss      rppd     w=2.22u  l=0.885u  ; 135 ohm, nine make the pair's 15 ohm
xca_p1    base_p  ba_p1             cap_cmim w=14u    l=14u     ; 0.3 pF
xra_p1    ba_p1    vb_in     vss  rppd     w=0.5u   l=19u     ; 10 kohm

* ------------------------------ p side, signal section 2
xqa_p2   cp       ba_p2    e_p2   vss npn13G2 Nx=1
xqb_p2   vdd      vb_off   e_p2   vss npn13G2 Nx=1
xrdeg_p2   e_p2    vss     vss      rppd     w=2.22u  l=0.885u
xca_p2    base_p  ba_p2             cap_cmim w=14u    l=14u
xra_p2    ba_p2    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ p side, signal section 3
xqa_p3   cp       ba_p3    e_p3   vss npn13G2 Nx=1
xqb_p3   vdd      vb_off   e_p3   vss npn13G2 Nx=1
xrdeg_p3   e_p3    vss     vss      rppd     w=2.22u  l=0.885u
xca_p3    base_p  ba_p3             cap_cmim w=14u    l=14u
xra_p3    ba_p3    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ p side, signal section 4
xqa_p4   cp       ba_p4    e_p4   vss npn13G2 Nx=1
xqb_p4   vdd      vb_off   e_p4   vss npn13G2 Nx=1
xrdeg_p4   e_p4    vss     vss      rppd     w=2.22u  l=0.885u
xca_p4    base_p  ba_p4             cap_cmim w=14u    l=14u
xra_p4    ba_p4    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ p side, signal section 5
xqa_p5   cp       ba_p5    e_p5   vss npn13G2 Nx=1
xqb_p5   vdd      vb_off   e_p5   vss npn13G2 Nx=1
xrdeg_p5   e_p5    vss     vss      rppd     w=2.22u  l=0.885u
xca_p5    base_p  ba_p5             cap_cmim w=14u    l=14u
xra_p5    ba_p5    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ p side, signal section 6
xqa_p6   cp       ba_p6    e_p6   vss npn13G2 Nx=1
xqb_p6   vdd      vb_off   e_p6   vss npn13G2 Nx=1
xrdeg_p6   e_p6    vss     vss      rppd     w=2.22u  l=0.885u
xca_p6    base_p  ba_p6             cap_cmim w=14u    l=14u
xra_p6    ba_p6    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ p side, signal section 7
xqa_p7   cp       ba_p7    e_p7   vss npn13G2 Nx=1
xqb_p7   vdd      vb_off   e_p7   vss npn13G2 Nx=1
xrdeg_p7   e_p7    vss     vss      rppd     w=2.22u  l=0.885u
xca_p7    base_p  ba_p7             cap_cmim w=14u    l=14u
xra_p7    ba_p7    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ p side, signal section 8
xqa_p8   cp       ba_p8    e_p8   vss npn13G2 Nx=1
xqb_p8   vdd      vb_off   e_p8   vss npn13G2 Nx=1
xrdeg_p8   e_p8    vss     vss      rppd     w=2.22u  l=0.885u
xca_p8    base_p  ba_p8             cap_cmim w=14u    l=14u
xra_p8    ba_p8    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ p side, fine section, steered by fine_on and fine_dump
xqa_p9   cp       ba_p9    e_p9   vss npn13G2 Nx=1
xqb_p9   vdd      fine_dump e_p9   vss npn13G2 Nx=1
xrdeg_p9   e_p9    vss     vss      rppd     w=2.22u  l=0.885u
xca_p9    base_p  ba_p9             cap_cmim w=14u    l=14u
xra_p9    ba_p9    fine_on   vss  rppd     w=0.5u   l=19u

* ------------------------------ p side, bias section, no signal, steered opposite to the fine section
xqa_p10  cp       ba_p10   e_p10  vss npn13G2 Nx=1
xqb_p10  vdd      fine_on  e_p10  vss npn13G2 Nx=1
xrdeg_p10  e_p10   vss     vss      rppd     w=2.22u  l=0.885u
xca_p10   vb_in   ba_p10            cap_cmim w=14u    l=14u
xra_p10   ba_p10   fine_dump vss  rppd     w=0.5u   l=19u

* ------------------------------ n side, coupling and termination
xcin_n    in_n  base_n          cap_cmim w=26u    l=26u     ; 1.0 pF, 5.7 ohm at 28 GHz
xrterm_n  base_n vb_in  vss      rppd     w=5.08u  l=1u      ; 65 ohm, 1 um long as the attenuator's rppd
xlin_n    base_n vb_in           inductor_q10 l=249p        ; with xldc_n tunes out the base capacitance, above the band's centre for S11 at 33 GHz
xldc_n    in_n   vsw             inductor_q10 l=3n          ; DC feed of the attenuator's network, 8% of the tuning

* ------------------------------ n side, signal section 1
xqa_n1   cn       ba_n1    e_n1   vss npn13G2 Nx=1
xqb_n1   vdd      vb_off   e_n1   vss npn13G2 Nx=1
xrdeg_n1   e_n1    vss     vss      rppd     w=2.22u  l=0.885u  ; 135 ohm, nine make the pair's 15 ohm
xca_n1    base_n  ba_n1             cap_cmim w=14u    l=14u     ; 0.3 pF
xra_n1    ba_n1    vb_in     vss  rppd     w=0.5u   l=19u     ; 10 kohm

* ------------------------------ n side, signal section 2
xqa_n2   cn       ba_n2    e_n2   vss npn13G2 Nx=1
xqb_n2   vdd      vb_off   e_n2   vss npn13G2 Nx=1
xrdeg_n2   e_n2    vss     vss      rppd     w=2.22u  l=0.885u
xca_n2    base_n  ba_n2             cap_cmim w=14u    l=14u
xra_n2    ba_n2    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ n side, signal section 3
xqa_n3   cn       ba_n3    e_n3   vss npn13G2 Nx=1
xqb_n3   vdd      vb_off   e_n3   vss npn13G2 Nx=1
xrdeg_n3   e_n3    vss     vss      rppd     w=2.22u  l=0.885u
xca_n3    base_n  ba_n3             cap_cmim w=14u    l=14u
xra_n3    ba_n3    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ n side, signal section 4
xqa_n4   cn       ba_n4    e_n4   vss npn13G2 Nx=1
xqb_n4   vdd      vb_off   e_n4   vss npn13G2 Nx=1
xrdeg_n4   e_n4    vss     vss      rppd     w=2.22u  l=0.885u
xca_n4    base_n  ba_n4             cap_cmim w=14u    l=14u
xra_n4    ba_n4    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ n side, signal section 5
xqa_n5   cn       ba_n5    e_n5   vss npn13G2 Nx=1
xqb_n5   vdd      vb_off   e_n5   vss npn13G2 Nx=1
xrdeg_n5   e_n5    vss     vss      rppd     w=2.22u  l=0.885u
xca_n5    base_n  ba_n5             cap_cmim w=14u    l=14u
xra_n5    ba_n5    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ n side, signal section 6
xqa_n6   cn       ba_n6    e_n6   vss npn13G2 Nx=1
xqb_n6   vdd      vb_off   e_n6   vss npn13G2 Nx=1
xrdeg_n6   e_n6    vss     vss      rppd     w=2.22u  l=0.885u
xca_n6    base_n  ba_n6             cap_cmim w=14u    l=14u
xra_n6    ba_n6    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ n side, signal section 7
xqa_n7   cn       ba_n7    e_n7   vss npn13G2 Nx=1
xqb_n7   vdd      vb_off   e_n7   vss npn13G2 Nx=1
xrdeg_n7   e_n7    vss     vss      rppd     w=2.22u  l=0.885u
xca_n7    base_n  ba_n7             cap_cmim w=14u    l=14u
xra_n7    ba_n7    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ n side, signal section 8
xqa_n8   cn       ba_n8    e_n8   vss npn13G2 Nx=1
xqb_n8   vdd      vb_off   e_n8   vss npn13G2 Nx=1
xrdeg_n8   e_n8    vss     vss      rppd     w=2.22u  l=0.885u
xca_n8    base_n  ba_n8             cap_cmim w=14u    l=14u
xra_n8    ba_n8    vb_in     vss  rppd     w=0.5u   l=19u

* ------------------------------ n side, fine section, steered by fine_on and fine_dump
xqa_n9   cn       ba_n9    e_n9   vss npn13G2 Nx=1
xqb_n9   vdd      fine_dump e_n9   vss npn13G2 Nx=1
xrdeg_n9   e_n9    vss     vss      rppd     w=2.22u  l=0.885u
xca_n9    base_n  ba_n9             cap_cmim w=14u    l=14u
xra_n9    ba_n9    fine_on   vss  rppd     w=0.5u   l=19u

* ------------------------------ n side, bias section, no signal, steered opposite to the fine section
xqa_n10  cn       ba_n10   e_n10  vss npn13G2 Nx=1
xqb_n10  vdd      fine_on  e_n10  vss npn13G2 Nx=1
xrdeg_n10  e_n10   vss     vss      rppd     w=2.22u  l=0.885u
xca_n10   vb_in   ba_n10            cap_cmim w=14u    l=14u
xra_n10   ba_n10   fine_dump vss  rppd     w=0.5u   l=19u

* ------------------------------ estimated wire loads
xw_in_p   in_p   vss cparasitic c=3f                       ; 30 um on TopMetal2 from the block's edge
xw_in_n   in_n   vss cparasitic c=3f
xw_base_p base_p vss cparasitic c=8f                       ; 80 um along the ten sections' coupling MIMs
xw_base_n base_n vss cparasitic c=8f
xw_cp     cp     vss cparasitic c=7f                       ; 40 um on TopMetal1 to the array's spine, 30 um along the sections
xw_cn     cn     vss cparasitic c=7f
xw_e_p1   e_p1   vss cparasitic c=1f
xw_e_p2   e_p2   vss cparasitic c=1f
xw_e_p3   e_p3   vss cparasitic c=1f
xw_e_p4   e_p4   vss cparasitic c=1f
xw_e_p5   e_p5   vss cparasitic c=1f
xw_e_p6   e_p6   vss cparasitic c=1f
xw_e_p7   e_p7   vss cparasitic c=1f
xw_e_p8   e_p8   vss cparasitic c=1f
xw_e_p9   e_p9   vss cparasitic c=1f
xw_e_p10  e_p10  vss cparasitic c=1f
xw_e_n1   e_n1   vss cparasitic c=1f
xw_e_n2   e_n2   vss cparasitic c=1f
xw_e_n3   e_n3   vss cparasitic c=1f
xw_e_n4   e_n4   vss cparasitic c=1f
xw_e_n5   e_n5   vss cparasitic c=1f
xw_e_n6   e_n6   vss cparasitic c=1f
xw_e_n7   e_n7   vss cparasitic c=1f
xw_e_n8   e_n8   vss cparasitic c=1f
xw_e_n9   e_n9   vss cparasitic c=1f
xw_e_n10  e_n10  vss cparasitic c=1f
xw_vb_in  vb_in  vss cparasitic c=20f                      ; 200 um on Metal2 from the bias block
xw_fine   fine_on   vss cparasitic c=6f                    ; 60 um on Metal2 from the fine switch
xw_dump   fine_dump vss cparasitic c=6f

.ends vga_input
