* tia_cs: core stage of the shunt-feedback TIA: lv NMOS input under an hv NMOS cascode, hv
* PMOS cascode current-source load, with its gain and open-loop pole set on purpose.
* Two-pole design (architecture, design equations): Butterworth-like closed loop at
* f_N about 24 MHz needs A0 w0 = wN^2 RF C_in (about 2.9 GHz x 2 pi for C_in = 0.8 pF) and
* w0 about 1.4 wN: A0 about 85 at an open-loop pole near 33 MHz. A bare cascode would give
* far more gain at a far lower pole and peak, so RL sets A0 = gm1 RL and Cx sets the pole.
*
* Ports: in (TIA input), xo (stage output, to the loop follower), vbp (filtered gate line of
*        the PMOS sources, unit 4u/1u at 20 uA), vbpc (PMOS cascode gate), vbnc (NMOS cascode
*        gate, a replica stack of V_GS(lv) + V_GS(hv)), vhold (in's level while powered down),
*        pd (1.2 V logic, high = off), vdd, vss.
* DC (tt): in = V_GS(M1) about 0.55 V, M1 drain about 0.55 V, xo about 1.5 V (set by the loop:
* fb = in, xo = fb + V_GS of the loop follower).
.subckt tia_cs in xo vbp vbpc vbnc vhold pd vdd vss
* input device: lv (thin oxide) for gm per capacitance (design review R8); 2.4 mA at
* gm/ID about 10.7 (table: sg13_lv_nmos, L = 0.13 um, ID/W = 20 uA/um): gm1 about 25 mS,
* which holds the input device's share of the noise near 70 fA/rtHz at C_in = 0.8 pF.
XM1 d1 in vss vss sg13_lv_nmos w=100u l=0.13u ng=10
* hv cascode: keeps M1's drain at about its V_GS (lv rating); 30 uA/um at L = 0.5 um
XMC xo vbnc d1 vss sg13_hv_nmos w=80u l=0.5u ng=8
* PMOS load: 95 units of 4u/1u from vbp (1.9 mA); low gm/ID (about 5) for a small noise share
XMP1 sp vbp vdd vdd sg13_hv_pmos w=380u l=1u ng=38
XMP2 xo vbpc sp vdd sg13_hv_pmos w=190u l=0.5u ng=19
* gain-setting load: RL to vdd carries the other 0.5 mA of M1's current and sets
* A0 = gm1 (RL || ro) about 85: rppd (+170 ppm/K, +-10 % over corners), 3.4 kohm
XRL rlt xo vss rppd w=2u l=300u
* RL's switch: on from vbpc when active (about 1 kohm in series, counted in RL), off when the
* bias lines relax in power-down, so xo is not pulled to vdd then
XMRL rlt vbpc vdd vdd sg13_hv_pmos w=4u l=0.5u
* pole-setting capacitance: with the devices' own, about 1.4 pF at xo (A0 w0 = gm1 / C_xo)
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
