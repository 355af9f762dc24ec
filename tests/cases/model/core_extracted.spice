core_extracted: hand-written flat tia_core in the extractor's naming
* ------------------------------------------------------------------------------------------
* core_extracted.spice: flat tia_core, one device of each noise group
* ------------------------------------------------------------------------------------------
.subckt tia_core in xo fb vctrl vo vbp vbpc vbn vbnc vhold pd vdd vss
X0  xrf_n1 xrf_gi in vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=5u
X4  fb xrf_gi cap_cmim l=5.3u w=5.3u
X27 xrf_gi net_54_75_52_57 vss rhigh l=22u w=0.5u b=0
X36 xo vbnc xcs_d1 vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u
X49 vss in xcs_d1 vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X60 xo xo net_7_2_1_4 vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
X11 xrep_h2 vctrl xrep_h1 vss sg13_hv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=10u
.ends tia_core

* same instance name outside tia_core, on a line net
.subckt tia_spare xrf_a in b
X49 xrf_a in b b sg13_lv_nmos w=1u l=0.13u
.ends tia_spare
