* ------------------------------------------------------------------------------------------
* tia_bias.spice: reference mirrors, filtered gate lines, wake one-shot
* ------------------------------------------------------------------------------------------
.subckt tia_bias iref pd vbp vbpc vbn vbnc vhold vbpb vbpcb vdd vss

* --- always-on stack ----------------------------------------------------------------------
* hv PMOS diodes, own wells
* Each PMOS has its bulk at its source so that the three drops are equal.
XQ1    q1     q1     vdd    vdd    sg13_hv_pmos w=0.3u l=10u
XQ2    vmid   vmid   q1     q1     sg13_hv_pmos w=0.3u l=10u
XQ3    vhold  vhold  vmid   vmid   sg13_hv_pmos w=0.3u l=10u
* lv NMOS diodes, vhold 0.50 to 0.56 V
XQ4    vhold  vhold  qh     vss    sg13_lv_nmos w=0.3u l=8u
XQ5    qh     qh     vss    vss    sg13_lv_nmos w=0.3u l=8u
* vmid divider
* The stack carries only 10 to 130 nA. The divider, in the stack's ratio, makes vmid follow
* the supply ramp and holds it against the cascodes' gate kicks at wake.
XCMt   vdd    vmid   cap_cmim w=18u  l=18u
XCMb   vmid   vss    cap_cmim w=19u  l=19u

* --- reference ----------------------------------------------------------------------------
* N_u diode, 20 uA
XN0    n0c    iref   vss    vss    sg13_hv_nmos w=2u   l=1u
* diode cascode, V_DS near its users'
* The diode is cascoded because hv NMOS at L = 1 um lose 3.7 % from V_DS = 1.04 V to 0.6 V.
XN0c   iref   vmid   n0c    vss    sg13_hv_nmos w=8u   l=0.6u
* pd stops every NMOS leg
XNpd0  iref   pd     vss    vss    sg13_hv_nmos w=4u   l=0.6u

* --- vbp ----------------------------------------------------------------------------------
* 100 uA leg, low noise and fast wake
XN1    n1c    iref   vss    vss    sg13_hv_nmos w=10u  l=1u   ng=5
* cascode holds XN1 under 1 V in pd
XN1c   vbp_r  vmid   n1c    vss    sg13_hv_nmos w=40u  l=0.6u ng=4
* pd keeper, 1 to 35 nA
* The keeper holds the diode at V_SG >= 0.3 V in pd to keep the NMOS drain on vbp_r below
* 3.3 V at vdd = 3.6 V.
XN1k   n1c    vhold  vss    vss    sg13_hv_nmos w=0.3u l=2u
* 5 P_u diode
XP1    vbp_r  vbp_r  vdd    vdd    sg13_hv_pmos w=20u  l=1u   ng=5
* filter to vdd, corner near 0.3 MHz
* It leaves the mirror's noise 60 times down at 10 MHz, far under the load's own. At 170 um
* (0.1 MHz) it took 290 um2 of the strip's device level for no row.
XRF1   vbp_r  vbp    vss    rhigh w=0.5u l=40u
XCF1   vbp    vdd    cap_cmim w=36u  l=36u
* wake bypass, on while bpn is low
XPS1   vbp_r  bpn    vbp    vdd    sg13_hv_pmos w=10u  l=0.5u
* decoupling, about 4 pF of gate
* Each 0.1 % that vbp lags a vdd ripple puts 6 uA/V into xo through the core's load, so vbp
* is decoupled to vdd and routed inside a vdd shield. The fingers are 2.5 um long because at
* 10 um the channel's resistance put 35 fA/rtHz at the input through vbp at ff_hot. As 3.3 pF
* of MIM it took flatness to 1.507 dB at ss_hot with mismatch, over the row's 1.5 dB.
XDPB   vdd    vbp    vdd    vdd    sg13_hv_pmos w=320u l=2.5u ng=32
Cw_vbp_r vbp_r vss 5f $ wire load (est.)
Cw_vbp vbp vdd 30f $ wire load (est.), shielded by vdd

* --- vbpc ---------------------------------------------------------------------------------
* 60 uA leg
XN3    n3c    iref   vss    vss    sg13_hv_nmos w=6u   l=1u   ng=3
XN3c   vbpc_r vmid   n3c    vss    sg13_hv_nmos w=24u  l=0.6u ng=3
XN3k   n3c    vhold  vss    vss    sg13_hv_nmos w=0.3u l=6u
* wake boost, 60 uA more while x is high
* At the pd release the loop saturates low while in sits above its working level, and vbpc
* must then be near its level, or the load's cascode sees up to 3.35 V drain-source (ss,
* 3.6 V, 0 C). 60 uA brings vbpc down with vbnc; it dips up to 0.3 V under its level and is
* back within 20 mV 0.4 us after x falls.
XN3x   n3c    x      n3b    vss    sg13_hv_nmos w=6u   l=0.6u
XN3b   n3b    iref   vss    vss    sg13_hv_nmos w=6u   l=1u   ng=3
* diode at 20 uA/um, V_SG about 1.9 V (tt)
XP3    vbpc_r vbpc_r vdd    vdd    sg13_hv_pmos w=3u   l=1u
* pd sink, 0.3 to 1 uA, holds vbpc about 0.7 V below vdd
* With only the keeper's nA the diode let vbpc and vbpcb sit 0.11 V below vdd in power-down,
* and out at 0.1 V put 3.39 V across the buffer cascode's drain and gate.
XNpd3  vbpc_r pd     vss    vss    sg13_hv_nmos w=0.3u l=10u
* light filter, corner near 10 MHz
* It settles within 0.2 us and needs no wake bypass.
XRF3   vbpc_r vbpc   vss    rhigh w=0.5u l=3u
XCF3   vbpc   vdd    cap_cmim w=10u  l=10u
* decoupling, about 4 pF of gate, to track vdd as vbp does
XDP    vdd    vbpc   vdd    vdd    sg13_hv_pmos w=80u  l=10u  ng=8
Cw_vbpc vbpc vdd 30f $ wire load (est.), shielded by vdd

* --- buffer's own lines --------------------------------------------------------------------
* The buffer's current source and cascode have lines of their own, so that out reaches the
* core's vbp and vbpc only through a filter.
* corner near 0.7 MHz
XRF5   vbp_r  vbpb   vss    rhigh w=0.5u l=40u
* MIM, 1.65 pF each, over devices
XDB1   vbpb   vdd    cap_cmim w=33u  l=33u
* fed from vbpc, not the diode, so that vbpcb takes vbpc's power-down level
XRF6   vbpc   vbpcb  vss    rhigh w=0.5u l=3u
XDB2   vbpcb  vdd    cap_cmim w=33u  l=33u
Cw_vbpb vbpb vdd 20f $ wire load (est.), shielded by vdd
Cw_vbpcb vbpcb vdd 20f $ wire load (est.), shielded by vdd

* --- vbn ----------------------------------------------------------------------------------
* 3 P_u source, 60 uA
XP2    n2c    vbp_r  vdd    vdd    sg13_hv_pmos w=12u  l=1u   ng=3
* cascode well at its source
* The drain falls to vss in pd, and a vdd well would put 3.6 V across the drain junction.
XP2c   vbn_r  vmid   n2c    n2c    sg13_hv_pmos w=12u  l=0.5u ng=2
* 3 N_u cascoded diode, V_DS about 0.5 V
XN2    n2d    vbn_r  vss    vss    sg13_hv_nmos w=6u   l=1u   ng=3
XN2c   vbn_r  vmid   n2d    vss    sg13_hv_nmos w=24u  l=0.6u ng=3
XNpd2  vbn_r  pd     vss    vss    sg13_hv_nmos w=2u   l=0.6u
* filter to vss, corner near 0.7 MHz
* vbn sets the follower's sink, whose noise reaches the input divided by RF, so a light
* filter serves; at 170 um it took 290 um2 of the strip's device level for no row.
XRF2   vbn_r  vbn    vss    rhigh w=0.5u l=40u
* lv gate, 2 pF in 160 um2, an eighth of MIM's area
* vbn stays under 1.13 V, within the lv rating, and its 20 nA of gate current drops about
* 2 mV across the filter.
XCF2   vss    vbn    vss    vss    sg13_lv_nmos w=40u  l=4u   ng=4
XNpd2b vbn    pd     vss    vss    sg13_hv_nmos w=1u   l=0.6u
* wake bypass, on while x is high
XNS2   vbn_r  x      vbn    vss    sg13_hv_nmos w=4u   l=0.6u
Cw_vbn_r vbn_r vss 5f $ wire load (est.)
Cw_vbn vbn vss 30f $ wire load (est.)

* --- vbnc ---------------------------------------------------------------------------------
* input stack replica, 100 uA
* The leg runs at 100 uA so that vbnc leads the load at the pd release.
XP4    n4c    vbp_r  vdd    vdd    sg13_hv_pmos w=20u  l=1u   ng=2
XP4c   vbnc_r vmid   n4c    n4c    sg13_hv_pmos w=20u  l=0.5u ng=2
XN4    vbnc_r vbnc_r n4m    vss    sg13_hv_nmos w=4u   l=0.6u
XN5    n4m    n4m    vss    vss    sg13_lv_nmos w=5u   l=0.13u
XNpd4  vbnc_r pd     vss    vss    sg13_hv_nmos w=1u   l=0.6u
* light filter, about 12 kohm
* In pd the line falls through it after the xo clamp is on.
XRF4   vbnc_r vbnc   vss    rhigh w=0.5u l=4u
XCF4   vbnc   vss    cap_cmim w=10u  l=10u
* decoupling, about 4 pF of gate, 2.5 um fingers as on vbp
* xo reaches vbnc through the cascode's gate-drain capacitance. With 2 pF the cascode's
* gain sagged from 1 to 20 MHz, and |Zt| fell 2.3 dB across the band at ss_hot.
XDN    vss    vbnc   vss    vss    sg13_hv_nmos w=320u l=2.5u ng=32
Cw_vbnc vbnc vss 20f $ wire load (est.)

* --- wake one-shot ------------------------------------------------------------------------
* ramp t, about 1.5 uA into CT
XPT    ntc    vbp_r  vdd    vdd    sg13_hv_pmos w=1u   l=4u
XPTc   t      vmid   ntc    ntc    sg13_hv_pmos w=1u   l=0.5u
XCT    t      vss    cap_cmim w=12u  l=12u
XNpdT  t      pd     vss    vss    sg13_hv_nmos w=1u   l=0.6u
* t clamp near 1.5 V, within rating
XKT1   t      t      kt     vss    sg13_hv_nmos w=0.3u l=1u
XKT2   kt     kt     vss    vss    sg13_hv_nmos w=0.3u l=1u
* x = not t, about 5 uA up
XPX    nxc    vbp_r  vdd    vdd    sg13_hv_pmos w=1u   l=1u
XPXc   x      vmid   nxc    nxc    sg13_hv_pmos w=1u   l=0.5u
XNX    x      t      vss    vss    sg13_hv_nmos w=1u   l=1u
XNpdX  x      pd     vss    vss    sg13_hv_nmos w=1u   l=0.6u
* x clamp, 2.6 to 2.9 V
XKX1   x      x      kx1    vss    sg13_hv_nmos w=4u   l=1u
XKX2   kx1    kx1    kx2    vss    sg13_hv_nmos w=4u   l=1u
XKX3   kx2    kx2    vss    vss    sg13_hv_nmos w=4u   l=1u
* bpn pull-up, vdd - 0.55 to 0.6 V
XPB    bpn    bpn    vdd    vdd    sg13_hv_pmos w=1u   l=2u
* keeper sink sets its current
* The sink keeps the PMOS diode conducting so that the NMOS drain on bpn never sees vdd.
XNBk   nb1    vhold  vss    vss    sg13_hv_nmos w=0.3u l=2u
* 40 uA pull-down while x is high
XNBc   bpn    vmid   nb1    vss    sg13_hv_nmos w=4u   l=0.6u
XNB1   nb1    x      nb2    vss    sg13_hv_nmos w=4u   l=0.6u
XNB2   nb2    iref   vss    vss    sg13_hv_nmos w=4u   l=1u
* floor at vdd - 2.3 to 2.6 V
* Three PMOS diodes hold bpn here to keep the bypass switch's gate-bulk voltage below 3.3 V
* at vdd = 3.6 V.
XPK1   k1     k1     vdd    vdd    sg13_hv_pmos w=10u  l=0.5u
XPK2   k2     k2     k1     k1     sg13_hv_pmos w=10u  l=0.5u
XPK3   bpn    bpn    k2     k2     sg13_hv_pmos w=10u  l=0.5u
Cw_t t vss 2f $ wire load (est.)
Cw_x x vss 5f $ wire load (est.)
Cw_bpn bpn vss 5f $ wire load (est.)
Cw_vhold vhold vss 20f $ wire load (est.)
.ends tia_bias
