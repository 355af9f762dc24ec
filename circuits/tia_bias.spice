* ------------------------------------------------------------------------------------------
* tia_bias.spice: reference mirrors, filtered gate lines, wake one-shot
* ------------------------------------------------------------------------------------------
.subckt tia_bias iref pd vbp vbpc vbn vbnc vhold vdd vss

* --- always-on stack -----------------------------------------------------------------------
* vmid (cascode gates, about 0.45 vdd) and vhold (about V_GS of the input)
* three long hv PMOS diodes, each in its own n-well (bulk = source: equal drops, no body
* effect), over two long lv NMOS diodes: 10 nA (ss_cold) to 130 nA (ff_hot); vhold = the
* upper lv diode's gate, 0.50 to 0.56 V over the corners (lv Vt and stack current compensate)
XQ1 q1   q1   vdd  vdd  sg13_hv_pmos w=0.3u l=10u
XQ2 vmid vmid q1   q1   sg13_hv_pmos w=0.3u l=10u
XQ3 vhold vhold vmid vmid sg13_hv_pmos w=0.3u l=10u
XQ4 vhold vhold qh vss  sg13_lv_nmos w=0.3u l=8u
XQ5 qh   qh   vss  vss  sg13_lv_nmos w=0.3u l=8u
* vmid is a high-impedance node (10 to 130 nA): a capacitive divider in the stack's ratio
* (vmid about 0.44 vdd) makes it follow the supply ramp at once and holds it against the
* cascodes' gate kicks at wake
XCMt vdd vmid cap_cmim w=18u l=18u
XCMb vmid vss cap_cmim w=19u l=19u

* --- reference -----------------------------------------------------------------------------
* the iref unit diode (N_u density, 20 uA at V_GS about 1.04 V). All NMOS
* cascodes run at 2.5 uA/um (L = 0.5 um), near weak inversion: V_GS close to Vt, so the
* diodes' and legs' V_DS = vmid - V_GS stays 0.5 to 0.75 V over the corners
* the diode is cascoded (gate vmid) so that its V_DS (about 0.5 V) matches its legs' and the
* users' (0.4 to 0.6 V): hv NMOS at L = 1 um lose 3.7 % from V_DS = 1.04 V to 0.6 V
XN0  n0c iref vss vss sg13_hv_nmos w=2u l=1u
XN0c iref vmid n0c vss sg13_hv_nmos w=8u l=0.6u
* pd: short the diode's gate to vss: every NMOS mirror leg stops
XNpd0 iref pd vss vss sg13_hv_nmos w=4u l=0.6u

* --- vbp -----------------------------------------------------------------------------------
* PMOS diode of 5 P_u at 100 uA: low line noise before the filter, fast wake
XN1  n1c iref vss vss sg13_hv_nmos w=10u l=1u ng=5
* cascode at vmid: in pd (drain near vdd) it keeps XN1's V_DS below about 1 V
XN1c vbp_r vmid n1c vss sg13_hv_nmos w=40u l=0.6u ng=4
* pd keeper: a subthreshold sink (gate at vhold: 1 nA at ss_cold, 35 nA at ff_hot) holds the
* diode at V_SG >= 0.3 V in pd, so the NMOS drain on vbp_r stays below 3.3 V at vdd = 3.6 V;
* in active it is 1e-4 of the leg
XN1k n1c vhold vss vss sg13_hv_nmos w=0.3u l=2u
XP1  vbp_r vbp_r vdd vdd sg13_hv_pmos w=20u l=1u ng=5
* filter: rhigh 0.5u x 170u (about 500 kohm typ) and 1.9 pF to vdd (the sources' own
* reference) plus the users' gates (about 1.3 pF): corner near 0.1 MHz
XRF1 vbp_r vbp vss rhigh w=0.5u l=170u
XCF1 vbp vdd cap_cmim w=36u l=36u
* wake bypass: PMOS switch across the filter resistor, on while bpn is low
XPS1 vbp_r bpn vbp vdd sg13_hv_pmos w=10u l=0.5u
Cw_vbp_r vbp_r vss 5f $ wire load (est.)
Cw_vbp vbp vss 30f $ wire load (est.)

* --- vbpc ----------------------------------------------------------------------------------
* PMOS diode at 60 uA with a lower density than P_u: V_SG about 1.9 V (tt)
XN3  n3c iref vss vss sg13_hv_nmos w=6u l=1u ng=3
XN3c vbpc_r vmid n3c vss sg13_hv_nmos w=24u l=0.6u ng=3
XN3k n3c vhold vss vss sg13_hv_nmos w=0.3u l=6u
XP3  vbpc_r vbpc_r vdd vdd sg13_hv_pmos w=3u l=1u
* light filter: rhigh about 10 kohm with 0.15 pF + 100 cascode gates (1.3 pF): corner near
* 10 MHz; it settles within 0.2 us without a bypass
XRF3 vbpc_r vbpc vss rhigh w=0.5u l=3u
XCF3 vbpc vdd cap_cmim w=10u l=10u
XDP  vdd vbpc vdd vdd sg13_hv_pmos w=40u l=10u ng=4
Cw_vbpc vbpc vss 30f $ wire load (est.)

* --- vbn -----------------------------------------------------------------------------------
* NMOS diode of 3 N_u at 60 uA, fed by 3 P_u from vbp_r under a vmid cascode
* the cascode sits in its own n-well (bulk = source): in pd its drain falls to vss, and a
* vdd well would put 3.6 V across the drain junction
XP2  n2c vbp_r vdd vdd sg13_hv_pmos w=12u l=1u ng=3
XP2c vbn_r vmid n2c n2c sg13_hv_pmos w=12u l=0.5u ng=2
* cascoded diode (gate vmid, same density as the others): V_DS about 0.5 V, as its users
XN2  n2d vbn_r vss vss sg13_hv_nmos w=6u l=1u ng=3
XN2c vbn_r vmid n2d vss sg13_hv_nmos w=24u l=0.6u ng=3
XNpd2 vbn_r pd vss vss sg13_hv_nmos w=2u l=0.6u
* filter: rhigh about 500 kohm and 1.9 pF to vss plus 60 N_u gates: corner near 0.15 MHz
XRF2 vbn_r vbn vss rhigh w=0.5u l=170u
XCF2 vbn vss cap_cmim w=36u l=36u
XNpd2b vbn pd vss vss sg13_hv_nmos w=1u l=0.6u
* wake bypass: NMOS switch across the filter resistor, on while x is high
XNS2 vbn_r x vbn vss sg13_hv_nmos w=4u l=0.6u
Cw_vbn_r vbn_r vss 5f $ wire load (est.)
Cw_vbn vbn vss 30f $ wire load (est.)

* --- vbnc ----------------------------------------------------------------------------------
* replica of the core's input stack at the core's density, 100 uA: hv diode over lv diode,
* five times the first cut's current so vbnc leads the load at the pd release
XP4  n4c vbp_r vdd vdd sg13_hv_pmos w=20u l=1u ng=2
XP4c vbnc_r vmid n4c n4c sg13_hv_pmos w=20u l=0.5u ng=2
XN4  vbnc_r vbnc_r n4m vss sg13_hv_nmos w=4u l=0.6u
XN5  n4m n4m vss vss sg13_lv_nmos w=5u l=0.13u
XNpd4 vbnc_r pd vss vss sg13_hv_nmos w=1u l=0.6u
* light filter, about 12 kohm; in pd the line falls through it, after the xo clamp is on
XRF4 vbnc_r vbnc vss rhigh w=0.5u l=4u
XCF4 vbnc vss cap_cmim w=10u l=10u
* decoupling at the core's cascode gates: about 2 pF each of hv gate oxide
XDN  vss vbnc vss vss sg13_hv_nmos w=40u l=10u ng=4
Cw_vbnc vbnc vss 20f $ wire load (est.)

* --- wake one-shot -------------------------------------------------------------------------
* t: ramps on CT from a small PMOS source (about 1.5 uA) once vbp_r is up; held at vss in pd;
* clamped by two NMOS diodes near 1.5 V (no gate above its rating)
XPT  ntc vbp_r vdd vdd sg13_hv_pmos w=1u l=4u
XPTc t vmid ntc ntc sg13_hv_pmos w=1u l=0.5u
XCT  t vss cap_cmim w=12u l=12u
XNpdT t pd vss vss sg13_hv_nmos w=1u l=0.6u
XKT1 t t kt vss sg13_hv_nmos w=0.3u l=1u
XKT2 kt kt vss vss sg13_hv_nmos w=0.3u l=1u
* x = not t: PMOS source (about 5 uA) up, NMOS (gate t) down; high level clamped by three
* NMOS diodes (4u/1u: low density) at 2.6 to 2.9 V
XPX  nxc vbp_r vdd vdd sg13_hv_pmos w=1u l=1u
XPXc x vmid nxc nxc sg13_hv_pmos w=1u l=0.5u
XNX  x t vss vss sg13_hv_nmos w=1u l=1u
XNpdX x pd vss vss sg13_hv_nmos w=1u l=0.6u
XKX1 x x kx1 vss sg13_hv_nmos w=4u l=1u
XKX2 kx1 kx1 kx2 vss sg13_hv_nmos w=4u l=1u
XKX3 kx2 kx2 vss vss sg13_hv_nmos w=4u l=1u
* bpn: PMOS bypass gate. Pulled up by a small PMOS diode to vdd - 0.55 to 0.6 V (a subthreshold
* keeper sink with its gate at vhold sets its current, so the NMOS drain on bpn never sees
* vdd); while x is high a 40 uA sink pulls it down onto three PMOS diodes from vdd (bpn at
* vdd - 2.3 to 2.6 V: the bypass switch's gate-bulk voltage stays below 3.3 V at vdd = 3.6 V)
XPB  bpn bpn vdd vdd sg13_hv_pmos w=1u l=2u
XNBk nb1 vhold vss vss sg13_hv_nmos w=0.3u l=2u
XNBc bpn vmid nb1 vss sg13_hv_nmos w=4u l=0.6u
XNB1 nb1 x nb2 vss sg13_hv_nmos w=4u l=0.6u
XNB2 nb2 iref vss vss sg13_hv_nmos w=4u l=1u
XPK1 k1  k1  vdd vdd sg13_hv_pmos w=10u l=0.5u
XPK2 k2  k2  k1  k1  sg13_hv_pmos w=10u l=0.5u
XPK3 bpn bpn k2  k2  sg13_hv_pmos w=10u l=0.5u
Cw_t t vss 2f $ wire load (est.)
Cw_x x vss 5f $ wire load (est.)
Cw_bpn bpn vss 5f $ wire load (est.)
Cw_vhold vhold vss 20f $ wire load (est.)
.ends tia_bias
