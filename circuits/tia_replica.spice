* tia_replica: the replica loop that sets vctrl, the gate of the TIA's feedback device RF, so
* that RF's small-signal resistance at V_DS = 0 is 1.00 Mohm whatever the process and
* temperature. A replica of RF is servoed against an on-chip zero-TC reference resistor by a
* five-transistor OTA whose output, on the vctrl filter capacitor, is the loop's dominant pole.
*
* Ports: vctrl (control gate node: replica gates, filter capacitor, hold clamp; wired to RF's
*        gate port), vo (OTA output; the channel wires vo to vctrl, the loop-gain bench breaks
*        the loop there), vbp (filtered gate line of the hv PMOS sources, unit 4u/1u at 20 uA),
*        vbn (same for the hv NMOS sinks, unit 2u/1u at 20 uA), pd (1.2 V logic, high = off),
*        vdd, vss.
*
* Balance: current I (0.4 uA) into node a, replica chain A (K = 4 chains of RF's 8 x 0.3u/5u in
* parallel: 250 kohm) from a to m, the copy of the TIA input's DC level; chain B (equal) from m
* to b; an equal I into ar, the reference string Rref (500 kohm) from ar to b; 2I sunk at b.
* The OTA forces a = ar: I (R_A + R_B) = I Rref, so RF = K Rref / 2 = 1.00 Mohm. Chain A works
* at V_DS = +0.1 V and chain B at -0.1 V about m, so the triode law's quadratic terms cancel
* in the sum (chord error second order); both sit at RF's source potential (m = in).
* Loop gain: d(a - ar)/d vctrl = -I (R_A + R_B) / V_ov, about -0.25, times the OTA's gm / (s C):
* the pair at 80 uA each and C = 9.3 pF (plus RF's gate network) give a UGF of 1.05 MHz at tt
* (0.57 to 1.42 MHz over the corners), phase margin 78 to 116 deg. The UGF is three times the
* first cut's (pair at 20 uA): the wake is a linear settling from the start, so its time is a
* few 1/(2 pi UGF); RF's own gate lags vctrl through its 0.5 MHz feed (tia_rf) on top.
* Power-down: vbp rises to vdd and vbn falls to vss (bias block), so every source and sink of
* the block stops. vctrl is then held by a clamp to vss, a copy of RF's turn-on point: an hv
* NMOS diode (RF's device type, body at vss, 67 x RF's W/L) on an hv diode that copies in,
* i.e. in + V_T of RF. The OTA's output PMOS sources the hold current (a few tenths of a uA at
* most; the whole channel draws 0.07 to 0.56 uA in pd) into it: pd switches a long sink (gate
* vctrl, 0.3u/60u) onto the mirror's diode side. vctrl after 20 to 40 us of pd: 1.07 to 1.55 V
* over the corners (the clamp approaches its level slowly from above, near weak inversion, and
* the hold current from below). RF, at that gate, carries about 1/67 of the clamp current (W/L
* ratio); its far end fb sits near vdd - V_GS in pd, so a gate near the active level would
* let 2 to 8 uA through it (see the notes). The wake moves vctrl by 0.8 to 1.45 V. The filter
* capacitor is split, 1/3 to vdd and 2/3 to vss, so vctrl follows a supply ramp at vdd/3
* (1.0 to 1.2 V), near the held level, without waiting for the hold current. In pd, pd also
* ties the nodes under the PMOS sources (m, nc, sa, sar) to the clamp's in copy (about
* 0.55 V), so no hv PMOS sees more than vdd - 0.3 V across its terminals.
.subckt tia_replica vctrl vo vbp vbn pd vdd vss
*
* --- input copy: V_GS of the TIA's lv input device at its current density (20 uA/um) ---
XPI m vbp vdd vdd sg13_hv_pmos w=4u l=1u
XMI m m mi vss sg13_lv_nmos w=1u l=0.13u
* switch under the copy (gate vbn: on at about 1 V in active, off in pd so that m can be held
* at the clamp's in copy): lv, 20 um wide, about 40 ohm: 0.8 mV at 20 uA, 0.1 % of RF
XMIS mi vbn vss vss sg13_lv_nmos w=20u l=0.13u ng=2
* entering pd, vbn falls at once but vbp relaxes over about 2 us, so XPI still pushes 20 uA
* into m with XMIS open: this hv diode takes it at about 0.9 V (lv gate limit 1.32 V); in
* active, at m = 0.55 V, it leaks under 0.2 % of the copy's current
XDM m m vss vss sg13_hv_nmos w=2u l=1u
*
* --- replica currents: three matched hv PMOS sources of I = 0.4 uA (W/L 1/10, 10 um2 each);
*     the third feeds an NMOS diode whose two equal copies sink 2I at b, so the sink equals
*     the two sources by matching alone (the error in 2I - I_A' appears as an RF error)
XPA a  vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPR ar vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPC nc vbp vdd vdd sg13_hv_pmos w=1u l=10u
XNC nc nc vss vss sg13_hv_nmos w=1u l=10u
XNB1 b nc vss vss sg13_hv_nmos w=1u l=10u
XNB2 b nc vss vss sg13_hv_nmos w=1u l=10u
*
* --- replica chains: RF's unit, 8 in series per chain, K = 4 chains per side, gates on vctrl
XRA1_1 a vctrl ra1_1 vss sg13_hv_nmos w=0.3u l=5u
XRA1_2 ra1_1 vctrl ra1_2 vss sg13_hv_nmos w=0.3u l=5u
XRA1_3 ra1_2 vctrl ra1_3 vss sg13_hv_nmos w=0.3u l=5u
XRA1_4 ra1_3 vctrl ra1_4 vss sg13_hv_nmos w=0.3u l=5u
XRA1_5 ra1_4 vctrl ra1_5 vss sg13_hv_nmos w=0.3u l=5u
XRA1_6 ra1_5 vctrl ra1_6 vss sg13_hv_nmos w=0.3u l=5u
XRA1_7 ra1_6 vctrl ra1_7 vss sg13_hv_nmos w=0.3u l=5u
XRA1_8 ra1_7 vctrl m vss sg13_hv_nmos w=0.3u l=5u
XRA2_1 a vctrl ra2_1 vss sg13_hv_nmos w=0.3u l=5u
XRA2_2 ra2_1 vctrl ra2_2 vss sg13_hv_nmos w=0.3u l=5u
XRA2_3 ra2_2 vctrl ra2_3 vss sg13_hv_nmos w=0.3u l=5u
XRA2_4 ra2_3 vctrl ra2_4 vss sg13_hv_nmos w=0.3u l=5u
XRA2_5 ra2_4 vctrl ra2_5 vss sg13_hv_nmos w=0.3u l=5u
XRA2_6 ra2_5 vctrl ra2_6 vss sg13_hv_nmos w=0.3u l=5u
XRA2_7 ra2_6 vctrl ra2_7 vss sg13_hv_nmos w=0.3u l=5u
XRA2_8 ra2_7 vctrl m vss sg13_hv_nmos w=0.3u l=5u
XRA3_1 a vctrl ra3_1 vss sg13_hv_nmos w=0.3u l=5u
XRA3_2 ra3_1 vctrl ra3_2 vss sg13_hv_nmos w=0.3u l=5u
XRA3_3 ra3_2 vctrl ra3_3 vss sg13_hv_nmos w=0.3u l=5u
XRA3_4 ra3_3 vctrl ra3_4 vss sg13_hv_nmos w=0.3u l=5u
XRA3_5 ra3_4 vctrl ra3_5 vss sg13_hv_nmos w=0.3u l=5u
XRA3_6 ra3_5 vctrl ra3_6 vss sg13_hv_nmos w=0.3u l=5u
XRA3_7 ra3_6 vctrl ra3_7 vss sg13_hv_nmos w=0.3u l=5u
XRA3_8 ra3_7 vctrl m vss sg13_hv_nmos w=0.3u l=5u
XRA4_1 a vctrl ra4_1 vss sg13_hv_nmos w=0.3u l=5u
XRA4_2 ra4_1 vctrl ra4_2 vss sg13_hv_nmos w=0.3u l=5u
XRA4_3 ra4_2 vctrl ra4_3 vss sg13_hv_nmos w=0.3u l=5u
XRA4_4 ra4_3 vctrl ra4_4 vss sg13_hv_nmos w=0.3u l=5u
XRA4_5 ra4_4 vctrl ra4_5 vss sg13_hv_nmos w=0.3u l=5u
XRA4_6 ra4_5 vctrl ra4_6 vss sg13_hv_nmos w=0.3u l=5u
XRA4_7 ra4_6 vctrl ra4_7 vss sg13_hv_nmos w=0.3u l=5u
XRA4_8 ra4_7 vctrl m vss sg13_hv_nmos w=0.3u l=5u
XRB1_1 m vctrl rb1_1 vss sg13_hv_nmos w=0.3u l=5u
XRB1_2 rb1_1 vctrl rb1_2 vss sg13_hv_nmos w=0.3u l=5u
XRB1_3 rb1_2 vctrl rb1_3 vss sg13_hv_nmos w=0.3u l=5u
XRB1_4 rb1_3 vctrl rb1_4 vss sg13_hv_nmos w=0.3u l=5u
XRB1_5 rb1_4 vctrl rb1_5 vss sg13_hv_nmos w=0.3u l=5u
XRB1_6 rb1_5 vctrl rb1_6 vss sg13_hv_nmos w=0.3u l=5u
XRB1_7 rb1_6 vctrl rb1_7 vss sg13_hv_nmos w=0.3u l=5u
XRB1_8 rb1_7 vctrl b vss sg13_hv_nmos w=0.3u l=5u
XRB2_1 m vctrl rb2_1 vss sg13_hv_nmos w=0.3u l=5u
XRB2_2 rb2_1 vctrl rb2_2 vss sg13_hv_nmos w=0.3u l=5u
XRB2_3 rb2_2 vctrl rb2_3 vss sg13_hv_nmos w=0.3u l=5u
XRB2_4 rb2_3 vctrl rb2_4 vss sg13_hv_nmos w=0.3u l=5u
XRB2_5 rb2_4 vctrl rb2_5 vss sg13_hv_nmos w=0.3u l=5u
XRB2_6 rb2_5 vctrl rb2_6 vss sg13_hv_nmos w=0.3u l=5u
XRB2_7 rb2_6 vctrl rb2_7 vss sg13_hv_nmos w=0.3u l=5u
XRB2_8 rb2_7 vctrl b vss sg13_hv_nmos w=0.3u l=5u
XRB3_1 m vctrl rb3_1 vss sg13_hv_nmos w=0.3u l=5u
XRB3_2 rb3_1 vctrl rb3_2 vss sg13_hv_nmos w=0.3u l=5u
XRB3_3 rb3_2 vctrl rb3_3 vss sg13_hv_nmos w=0.3u l=5u
XRB3_4 rb3_3 vctrl rb3_4 vss sg13_hv_nmos w=0.3u l=5u
XRB3_5 rb3_4 vctrl rb3_5 vss sg13_hv_nmos w=0.3u l=5u
XRB3_6 rb3_5 vctrl rb3_6 vss sg13_hv_nmos w=0.3u l=5u
XRB3_7 rb3_6 vctrl rb3_7 vss sg13_hv_nmos w=0.3u l=5u
XRB3_8 rb3_7 vctrl b vss sg13_hv_nmos w=0.3u l=5u
XRB4_1 m vctrl rb4_1 vss sg13_hv_nmos w=0.3u l=5u
XRB4_2 rb4_1 vctrl rb4_2 vss sg13_hv_nmos w=0.3u l=5u
XRB4_3 rb4_2 vctrl rb4_3 vss sg13_hv_nmos w=0.3u l=5u
XRB4_4 rb4_3 vctrl rb4_4 vss sg13_hv_nmos w=0.3u l=5u
XRB4_5 rb4_4 vctrl rb4_5 vss sg13_hv_nmos w=0.3u l=5u
XRB4_6 rb4_5 vctrl rb4_6 vss sg13_hv_nmos w=0.3u l=5u
XRB4_7 rb4_6 vctrl rb4_7 vss sg13_hv_nmos w=0.3u l=5u
XRB4_8 rb4_7 vctrl b vss sg13_hv_nmos w=0.3u l=5u
*
* --- dummy gate on the reference side (design review R6): vctrl's feedthrough through the
*     chains' gate capacitance reaches a. Chain B's reaches b and so ar already; a full
*     chain's area here (48 um2) over-cancels into a LHP doublet near 0.2 MHz (slow settling),
*     12 um2 leaves the loop closest to one pole out to 2 MHz
XMD ar vctrl ar vss sg13_hv_nmos w=1.2u l=10u
*
* --- reference: zero-TC string, rhigh (-2300 ppm/K) in series with 13.5 x as much rppd
*     (+170 ppm/K): 34 kohm + 466 kohm = 500 kohm = 2 x 1 Mohm / K (trimmed to RF = 1.00 Mohm at tt)
XRH ar r0 vss rhigh w=0.5u l=11.7u
XRP1 r0 r1 vss rppd w=0.5u l=114u
XRP2 r1 r2 vss rppd w=0.5u l=114u
XRP3 r2 r3 vss rppd w=0.5u l=114u
XRP4 r3 r4 vss rppd w=0.5u l=114u
XRP5 r4 r5 vss rppd w=0.5u l=114u
XRP6 r5 r6 vss rppd w=0.5u l=114u
XRP7 r6 r7 vss rppd w=0.5u l=114u
XRP8 r7 b  vss rppd w=0.5u l=113u
*
* --- level shift (design review R4): matched hv PMOS followers, body to source (own n-well),
*     lift a and ar by about 1.2 V so the NMOS pair keeps its tail in saturation at every corner
XPSA sa  vbp vdd vdd sg13_hv_pmos w=1u l=1u
XPSR sar vbp vdd vdd sg13_hv_pmos w=1u l=1u
* 2u/4u (a quarter of the first cut's W/L): V_SG about 0.25 V larger, which lifts the pair's
* common mode so the OTA tail stays saturated at every corner (at 4u/1u it was 60 mV into
* triode at tt); 8 um2 each for matching
XPFA vss a  sa  sa  sg13_hv_pmos w=2u l=4u
XPFR vss ar sar sar sg13_hv_pmos w=2u l=4u
*
* --- OTA: NMOS pair (40 um2 each for offset, design review L1), PMOS mirror load, 160 uA tail
*     (8 units: gm and UGF three times the first cut's 40 uA, slews 9 pF at 17 V/us for the
*     wake; the load is 4 times wider with the current, so its V_DSAT stays low and vo still
*     reaches vctrl = 2.53 V at ss_hot with vdd = 3.0 V).
*     a drives the diode side, so vo moves with a: vctrl up -> replica down -> a down -> vo down
XNA da sa  tail vss sg13_hv_nmos w=10u l=4u
XNR vo sar tail vss sg13_hv_nmos w=10u l=4u
XNT tail vbn vss vss sg13_hv_nmos w=16u l=1u ng=2
XPLA da da vdd vdd sg13_hv_pmos w=80u l=2u ng=8
XPLR vo da vdd vdd sg13_hv_pmos w=80u l=2u ng=8
*
* --- vctrl filter: the loop's dominant pole, 9.3 pF in all (the first cut's area); 1/3 to vdd
*     and 2/3 to vss, so that vctrl rises with a supply ramp to vdd/3 (near the held level).
*     Above the UGF vdd reaches vctrl at 1/3, and RF's gate feed (0.5 MHz) cuts that again
XCFT vctrl vdd cap_cmim w=45.6u l=45.6u
XCFB vctrl vss cap_cmim w=62.1u l=62.1u
*
* --- power-down hold. Hold current: pd switch on top (a short device under da) over six long
*     NMOS with their gates on vctrl, so the current does not follow the pd level and no long
*     device switches with a floating node beside it (a stack of long pd-gated devices pumped
*     its inner nodes to 5.8 V on a 2 ns pd edge, docs/failures.md). The mirror's output PMOS
*     repeats the stack's current into vo = vctrl.
*     Its rise with vctrl (V_ov about 0.4 V, square law) is far below the clamp's (two diodes
*     near weak inversion), so the held point is stable.
XH3 da pd h1 vss sg13_hv_nmos w=1u l=0.5u
XH1 h1 vctrl h2 vss sg13_hv_nmos w=0.3u l=10u
XH2 h2 vctrl h4 vss sg13_hv_nmos w=0.3u l=10u
XH4 h4 vctrl h5 vss sg13_hv_nmos w=0.3u l=10u
XH5 h5 vctrl h6 vss sg13_hv_nmos w=0.3u l=10u
XH6 h6 vctrl h7 vss sg13_hv_nmos w=0.3u l=10u
XH7 h7 vctrl vss vss sg13_hv_nmos w=0.3u l=10u
* clamp: RF's device type at 67 x RF's W/L (RF: 0.3u/40u): with vctrl at kb + V_GS(XK) and
* RF's source at in (about kb), RF carries about 1/67 of the clamp current in pd
XK vctrl vctrl kb vss sg13_hv_nmos w=1u l=2u
* in copy of the clamp (hv: its gate node floats up to vctrl - V_T in active)
XKI kb kb kc vss sg13_hv_nmos w=1u l=1u
* switch at the bottom: source at vss, so pd = 1.08 V turns it on at ss_cold
XKS kc pd vss vss sg13_hv_nmos w=2u l=0.5u
* pd ties the nodes under the PMOS sources to kb (about 0.55 V): otherwise m (XMI), nc (XNC),
* sa and sar (the followers) fall to 0.05 to 0.3 V and the hv PMOS above them see 3.3 to
* 3.6 V at vdd = 3.6 V; in active kb floats up to about 1.5 V and these switches are off
XMHM m pd kb vss sg13_hv_nmos w=0.3u l=1u
XMHN nc pd kb vss sg13_hv_nmos w=0.3u l=1u
XMHA sa pd kb vss sg13_hv_nmos w=0.3u l=1u
XMHR sar pd kb vss sg13_hv_nmos w=0.3u l=1u
*
* --- wire loads
Cw_a a vss 5f $ wire load (est.)
Cw_ar ar vss 5f $ wire load (est.)
Cw_b b vss 5f $ wire load (est.)
Cw_m m vss 5f $ wire load (est.)
Cw_sa sa vss 5f $ wire load (est.)
Cw_sar sar vss 5f $ wire load (est.)
Cw_da da vss 5f $ wire load (est.)
Cw_vo vo vss 5f $ wire load (est.)
Cw_vctrl vctrl vss 10f $ wire load (est.)
.ends tia_replica
