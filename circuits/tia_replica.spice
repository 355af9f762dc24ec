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
* Loop gain: d(a - ar)/d vctrl = -I (R_A + R_B) / V_ov, about -0.2, times the OTA's gm / (s C):
* gm of the pair at 20 uA each and C = 9 pF (plus RF's gate network) give a UGF of 0.36 MHz
* at tt (0.23 to 0.51 MHz over the corners), phase margin 94 to 103 deg.
* Power-down: vbp rises to vdd and vbn falls to vss (bias block), so every source and sink of
* the block stops. pd closes two small paths: a sink of about 0.1 uA on the OTA mirror's diode
* side, so the output PMOS sources the same into vo (= vctrl), and a clamp from vctrl to vss that
* is a weak copy of in + V_T + V_ov: a long hv NMOS diode (RF's device type, body at vss) on an
* hv diode. FIRST CUT: the held level is 0.26 V low to 0.57 V high of the active value over
* the corners, and the hold current (0.1 to 0.37 uA) cannot charge the filter capacitor soon
* after a supply ramp; see the block's notes.
.subckt tia_replica vctrl vo vbp vbn pd vdd vss
*
* --- input copy: V_GS of the TIA's lv input device at its current density (20 uA/um) ---
XPI m vbp vdd vdd sg13_hv_pmos w=4u l=1u
XMI m m vss vss sg13_lv_nmos w=1u l=0.13u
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
*     lift a and ar by about 0.95 V so the NMOS pair keeps its tail in saturation at ss_cold
XPSA sa  vbp vdd vdd sg13_hv_pmos w=1u l=1u
XPSR sar vbp vdd vdd sg13_hv_pmos w=1u l=1u
XPFA vss a  sa  sa  sg13_hv_pmos w=4u l=1u
XPFR vss ar sar sar sg13_hv_pmos w=4u l=1u
*
* --- OTA: NMOS pair (40 um2 each for offset, design review L1), PMOS mirror load, 40 uA tail
*     (2 units; slews 9 pF at 4 V/us for the wake; the load is wide for a low V_DSAT, so vo
*     reaches vdd - 0.2 V at ss_hot).
*     a drives the diode side, so vo moves with a: vctrl up -> replica down -> a down -> vo down
XNA da sa  tail vss sg13_hv_nmos w=10u l=4u
XNR vo sar tail vss sg13_hv_nmos w=10u l=4u
XNT tail vbn vss vss sg13_hv_nmos w=4u l=1u
XPLA da da vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XPLR vo da vdd vdd sg13_hv_pmos w=20u l=2u ng=2
*
* --- vctrl filter: the loop's dominant pole; 9 pF keeps vctrl's noise at 10 MHz under 15 nV/rtHz
XCF vctrl vss cap_cmim w=77u l=77u
*
* --- power-down hold: pd sink on the mirror's diode side (about 0.1 uA; the output PMOS
*     repeats it into vo) and the clamp vctrl -> long hv NMOS diode -> switch -> input copy
XH1 da pd h1 vss sg13_hv_nmos w=0.3u l=10u
XH2 h1 pd h2 vss sg13_hv_nmos w=0.3u l=10u
XH3 h2 pd h3 vss sg13_hv_nmos w=0.3u l=10u
XH4 h3 pd h4 vss sg13_hv_nmos w=0.3u l=10u
XH5 h4 pd vss vss sg13_hv_nmos w=0.3u l=10u
XK1 vctrl vctrl k1 vss sg13_hv_nmos w=0.3u l=10u
XK2 k1 vctrl k2 vss sg13_hv_nmos w=0.3u l=10u
XK3 k2 vctrl k3 vss sg13_hv_nmos w=0.3u l=10u
XK4 k3 vctrl k4 vss sg13_hv_nmos w=0.3u l=10u
XK5 k4 vctrl k5 vss sg13_hv_nmos w=0.3u l=10u
XK6 k5 vctrl k6 vss sg13_hv_nmos w=0.3u l=10u
XK7 k6 vctrl k7 vss sg13_hv_nmos w=0.3u l=10u
XK8 k7 vctrl k8 vss sg13_hv_nmos w=0.3u l=10u
XK9 k8 vctrl k9 vss sg13_hv_nmos w=0.3u l=10u
XK10 k9 vctrl k10 vss sg13_hv_nmos w=0.3u l=10u
XK11 k10 vctrl k11 vss sg13_hv_nmos w=0.3u l=10u
XK12 k11 vctrl k12 vss sg13_hv_nmos w=0.3u l=10u
XK13 k12 vctrl k13 vss sg13_hv_nmos w=0.3u l=10u
XK14 k13 vctrl k14 vss sg13_hv_nmos w=0.3u l=10u
XK15 k14 vctrl k15 vss sg13_hv_nmos w=0.3u l=10u
XK16 k15 vctrl k16 vss sg13_hv_nmos w=0.3u l=10u
XK17 k16 vctrl k17 vss sg13_hv_nmos w=0.3u l=10u
XK18 k17 vctrl k18 vss sg13_hv_nmos w=0.3u l=10u
XK19 k18 vctrl k19 vss sg13_hv_nmos w=0.3u l=10u
XK20 k19 vctrl kb vss sg13_hv_nmos w=0.3u l=10u
* in copy of the clamp (hv: its gate node floats up to vctrl - V_T in active)
XKI kb kb kc vss sg13_hv_nmos w=1u l=1u
* switch at the bottom: source at vss, so pd = 1.08 V turns it on at ss_cold
XKS kc pd vss vss sg13_hv_nmos w=2u l=0.5u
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
