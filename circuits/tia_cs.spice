* tia_cs: core stage of the shunt-feedback TIA: lv NMOS input under an hv NMOS cascode, hv
* PMOS cascode current-source load, with its gain and open-loop pole set on purpose.
* Two-pole design (architecture, design equations): the closed loop's bandwidth needs
* A0 w0 about wN^2 RF C_in and w0 about 1.4 wN. C_in came out near 1 pF, not 0.8 (the input
* device's overlaps, docs/failures.md), and the loop follower passes 0.82: the plan's A0 of 85
* gave only 12.5 MHz. RL (with the cascodes' own output resistance) sets A0 about 280, and Cx
* with the devices' own capacitance sets the open-loop pole, sized by a sweep in the channel:
* 28 MHz at tt with 0.7 dB of peaking, loop phase margin 68 deg.
*
* Ports: in (TIA input), xo (stage output, to the loop follower), vbp (filtered gate line of
*        the PMOS sources, unit 4u/1u at 20 uA), vbpc (PMOS cascode gate), vbnc (NMOS cascode
*        gate, a replica stack of V_GS(lv) + V_GS(hv)), vhold (in's level while powered down),
*        pd (1.2 V logic, high = off), vdd, vss.
* DC (tt): in = V_GS(M1) about 0.55 V, M1 drain about 0.55 V, xo about 1.5 V (set by the loop:
* fb = in, xo = fb + V_GS of the loop follower).
.subckt tia_cs in xo vbp vbpc vbnc vhold pd vdd vss
* input device: lv (thin oxide) for gm per capacitance (design review R8); about 2.0 mA in
* 100 um, 20 uA/um: gm/ID about 11 (gm/ID table, sg13_lv_nmos L = 0.13 um: 24.4 uA/um at 10,
* 6.4 at 15; Cgg/W 1.6 fF/um): gm1 about 22 mS, its noise share about 69 fA/rtHz at 15 MHz.
XM1 d1 in vss vss sg13_lv_nmos w=100u l=0.13u ng=10
* hv cascode: keeps M1's drain at about its V_GS (lv rating); 25 uA/um at L = 0.5 um, gm/ID
* about 5 (table: 19.8 uA/um at 5), so its source pole sits far above the loop's
XMC xo vbnc d1 vss sg13_hv_nmos w=80u l=0.5u ng=8
* PMOS load: 95 units of 4u/1u from vbp (1.9 mA); 5 uA/um at L = 1 um, gm/ID about 3 (table,
* sg13_hv_pmos L = 1 um: 2.2 uA/um at 5), a small gm for a small noise share (about 44 fA/rtHz)
XMP1 sp vbp vdd vdd sg13_hv_pmos w=380u l=1u ng=38
XMP2 xo vbpc sp vdd sg13_hv_pmos w=190u l=0.5u ng=19
* gain-setting load: RL to vdd (rppd, +170 ppm/K, +-10 % over corners), 150 squares, about
* 39 kohm; it carries about 45 uA of M1's current; A0 = gm1 (RL || r_o of the cascodes)
XRL rlt xo vss rppd w=2u l=300u
* RL's switch: on from vbpc when active (about 1 kohm in series, counted in RL), off when the
* bias lines relax in power-down, so xo is not pulled to vdd then
XMRL rlt vbpc vdd vdd sg13_hv_pmos w=4u l=0.5u
* pole-setting capacitance: 0.6 pF of cap_cmim on top of the devices' own at xo
XCX xo vss cap_cmim w=20u l=20u
* local decoupling of the cascode gate lines: xo's swing reaches vbnc through the NMOS
* cascode's C_gd and, with the bias block's light filter, the gate followed xo and the gain
* fell from 2 MHz (docs/failures.md); about 2 pF of hv gate oxide at each gate, in inversion
XMDN vss vbnc vss vss sg13_hv_nmos w=40u l=10u ng=4
XMDP vdd vbpc vdd vdd sg13_hv_pmos w=40u l=10u ng=4
* power-down clamp of xo at about one V_T above vss: the loop follower then stays off and fb
* stays at in's held level (with xo at vdd, fb rose to 2.8 V and pushed current through RF into
* the input hold, and several hv devices saw 3.5 V); one V_T keeps the PMOS cascode's
* drain-to-well under 3.3 V
XMXC xo xo xc vss sg13_hv_nmos w=1u l=1u
XMXS xc pd vss vss sg13_hv_nmos w=1u l=0.5u
* power-down hold of the input at about its active level (design review R7)
XMH in pd vhold vss sg13_lv_nmos w=0.3u l=0.13u
Cw_in in vss 10f $ wire load (est.)
Cw_xo xo vss 10f $ wire load (est.)
.ends tia_cs
