* ------------------------------------------------------------------------------------------
* tia_replica.spice: replica loop holding the feedback gate
* ------------------------------------------------------------------------------------------
.subckt tia_replica vctrl vo vbp vbn pd vdd vss

* --- input copy ---------------------------------------------------------------------------
* the input device's V_GS at its density (20 uA/um)
XPI  m    vbp  vdd  vdd  sg13_hv_pmos w=4u   l=1u
XMI  m    m    mi   vss  sg13_lv_nmos w=1u   l=0.13u
* 40 ohm (0.1 % of RF), opens in pd to hold m
XMIS mi   vbn  vss  vss  sg13_lv_nmos w=20u  l=0.13u ng=2
* takes XPI's current while vbp relaxes after pd rises (lv gate stays under 1.32 V)
XDM  m    m    vss  vss  sg13_hv_nmos w=2u   l=1u

* --- replica currents ---------------------------------------------------------------------
* unit I about 0.4 uA, A gets I, reference 2I, b sinks 3I
XPA  a    vbp  vdd  vdd  sg13_hv_pmos w=1u   l=10u
XPR1 ar   vbp  vdd  vdd  sg13_hv_pmos w=1u   l=10u
XPR2 ar   vbp  vdd  vdd  sg13_hv_pmos w=1u   l=10u
XPC  nc   vbp  vdd  vdd  sg13_hv_pmos w=1u   l=10u
XNC  nc   nc   vss  vss  sg13_hv_nmos w=1u   l=10u
XNB1 b    nc   vss  vss  sg13_hv_nmos w=1u   l=10u
XNB2 b    nc   vss  vss  sg13_hv_nmos w=1u   l=10u
XNB3 b    nc   vss  vss  sg13_hv_nmos w=1u   l=10u

* --- replica chains -----------------------------------------------------------------------
* RF's unit, 8 in series, 4 chains a side: chain A at +0.1 V about m, chain B at -0.1 V, so
* the triode law's quadratic terms cancel in the sum
XRA1_1 a      vctrl ra1_1  vss sg13_hv_nmos w=0.3u l=5u
XRA1_2 ra1_1  vctrl ra1_2  vss sg13_hv_nmos w=0.3u l=5u
XRA1_3 ra1_2  vctrl ra1_3  vss sg13_hv_nmos w=0.3u l=5u
XRA1_4 ra1_3  vctrl ra1_4  vss sg13_hv_nmos w=0.3u l=5u
XRA1_5 ra1_4  vctrl ra1_5  vss sg13_hv_nmos w=0.3u l=5u
XRA1_6 ra1_5  vctrl ra1_6  vss sg13_hv_nmos w=0.3u l=5u
XRA1_7 ra1_6  vctrl ra1_7  vss sg13_hv_nmos w=0.3u l=5u
XRA1_8 ra1_7  vctrl m      vss sg13_hv_nmos w=0.3u l=5u
XRA2_1 a      vctrl ra2_1  vss sg13_hv_nmos w=0.3u l=5u
XRA2_2 ra2_1  vctrl ra2_2  vss sg13_hv_nmos w=0.3u l=5u
XRA2_3 ra2_2  vctrl ra2_3  vss sg13_hv_nmos w=0.3u l=5u
XRA2_4 ra2_3  vctrl ra2_4  vss sg13_hv_nmos w=0.3u l=5u
XRA2_5 ra2_4  vctrl ra2_5  vss sg13_hv_nmos w=0.3u l=5u
XRA2_6 ra2_5  vctrl ra2_6  vss sg13_hv_nmos w=0.3u l=5u
XRA2_7 ra2_6  vctrl ra2_7  vss sg13_hv_nmos w=0.3u l=5u
XRA2_8 ra2_7  vctrl m      vss sg13_hv_nmos w=0.3u l=5u
XRA3_1 a      vctrl ra3_1  vss sg13_hv_nmos w=0.3u l=5u
XRA3_2 ra3_1  vctrl ra3_2  vss sg13_hv_nmos w=0.3u l=5u
XRA3_3 ra3_2  vctrl ra3_3  vss sg13_hv_nmos w=0.3u l=5u
XRA3_4 ra3_3  vctrl ra3_4  vss sg13_hv_nmos w=0.3u l=5u
XRA3_5 ra3_4  vctrl ra3_5  vss sg13_hv_nmos w=0.3u l=5u
XRA3_6 ra3_5  vctrl ra3_6  vss sg13_hv_nmos w=0.3u l=5u
XRA3_7 ra3_6  vctrl ra3_7  vss sg13_hv_nmos w=0.3u l=5u
XRA3_8 ra3_7  vctrl m      vss sg13_hv_nmos w=0.3u l=5u
XRA4_1 a      vctrl ra4_1  vss sg13_hv_nmos w=0.3u l=5u
XRA4_2 ra4_1  vctrl ra4_2  vss sg13_hv_nmos w=0.3u l=5u
XRA4_3 ra4_2  vctrl ra4_3  vss sg13_hv_nmos w=0.3u l=5u
XRA4_4 ra4_3  vctrl ra4_4  vss sg13_hv_nmos w=0.3u l=5u
XRA4_5 ra4_4  vctrl ra4_5  vss sg13_hv_nmos w=0.3u l=5u
XRA4_6 ra4_5  vctrl ra4_6  vss sg13_hv_nmos w=0.3u l=5u
XRA4_7 ra4_6  vctrl ra4_7  vss sg13_hv_nmos w=0.3u l=5u
XRA4_8 ra4_7  vctrl m      vss sg13_hv_nmos w=0.3u l=5u
XRB1_1 m      vctrl rb1_1  vss sg13_hv_nmos w=0.3u l=5u
XRB1_2 rb1_1  vctrl rb1_2  vss sg13_hv_nmos w=0.3u l=5u
XRB1_3 rb1_2  vctrl rb1_3  vss sg13_hv_nmos w=0.3u l=5u
XRB1_4 rb1_3  vctrl rb1_4  vss sg13_hv_nmos w=0.3u l=5u
XRB1_5 rb1_4  vctrl rb1_5  vss sg13_hv_nmos w=0.3u l=5u
XRB1_6 rb1_5  vctrl rb1_6  vss sg13_hv_nmos w=0.3u l=5u
XRB1_7 rb1_6  vctrl rb1_7  vss sg13_hv_nmos w=0.3u l=5u
XRB1_8 rb1_7  vctrl b      vss sg13_hv_nmos w=0.3u l=5u
XRB2_1 m      vctrl rb2_1  vss sg13_hv_nmos w=0.3u l=5u
XRB2_2 rb2_1  vctrl rb2_2  vss sg13_hv_nmos w=0.3u l=5u
XRB2_3 rb2_2  vctrl rb2_3  vss sg13_hv_nmos w=0.3u l=5u
XRB2_4 rb2_3  vctrl rb2_4  vss sg13_hv_nmos w=0.3u l=5u
XRB2_5 rb2_4  vctrl rb2_5  vss sg13_hv_nmos w=0.3u l=5u
XRB2_6 rb2_5  vctrl rb2_6  vss sg13_hv_nmos w=0.3u l=5u
XRB2_7 rb2_6  vctrl rb2_7  vss sg13_hv_nmos w=0.3u l=5u
XRB2_8 rb2_7  vctrl b      vss sg13_hv_nmos w=0.3u l=5u
XRB3_1 m      vctrl rb3_1  vss sg13_hv_nmos w=0.3u l=5u
XRB3_2 rb3_1  vctrl rb3_2  vss sg13_hv_nmos w=0.3u l=5u
XRB3_3 rb3_2  vctrl rb3_3  vss sg13_hv_nmos w=0.3u l=5u
XRB3_4 rb3_3  vctrl rb3_4  vss sg13_hv_nmos w=0.3u l=5u
XRB3_5 rb3_4  vctrl rb3_5  vss sg13_hv_nmos w=0.3u l=5u
XRB3_6 rb3_5  vctrl rb3_6  vss sg13_hv_nmos w=0.3u l=5u
XRB3_7 rb3_6  vctrl rb3_7  vss sg13_hv_nmos w=0.3u l=5u
XRB3_8 rb3_7  vctrl b      vss sg13_hv_nmos w=0.3u l=5u
XRB4_1 m      vctrl rb4_1  vss sg13_hv_nmos w=0.3u l=5u
XRB4_2 rb4_1  vctrl rb4_2  vss sg13_hv_nmos w=0.3u l=5u
XRB4_3 rb4_2  vctrl rb4_3  vss sg13_hv_nmos w=0.3u l=5u
XRB4_4 rb4_3  vctrl rb4_4  vss sg13_hv_nmos w=0.3u l=5u
XRB4_5 rb4_4  vctrl rb4_5  vss sg13_hv_nmos w=0.3u l=5u
XRB4_6 rb4_5  vctrl rb4_6  vss sg13_hv_nmos w=0.3u l=5u
XRB4_7 rb4_6  vctrl rb4_7  vss sg13_hv_nmos w=0.3u l=5u
XRB4_8 rb4_7  vctrl b      vss sg13_hv_nmos w=0.3u l=5u

* --- release clamps -----------------------------------------------------------------------
* hold a and ar within a V_T of m while vctrl comes up from its held level; without them a
* ran to vdd at the pd release and sa put 3.6 V across the pair and the follower
XCLA a    a    m    vss  sg13_hv_nmos w=1u   l=1u
XCLR ar   ar   m    vss  sg13_hv_nmos w=1u   l=1u

* --- feedthrough dummy --------------------------------------------------------------------
* 12 um2 of gate on the reference node balances the chains' feedthrough from vctrl
XMD  ar   vctrl ar  vss  sg13_hv_nmos w=1.2u l=10u

* --- reference ----------------------------------------------------------------------------
* zero-TC Rref = RF / 4 at 2I
* rppd string 13.5 x the rhigh segment
XRH  ar   r0   vss  rhigh w=0.5u l=6u
XRP1 r0   r1   vss  rppd  w=0.5u l=58.25u
XRP2 r1   r2   vss  rppd  w=0.5u l=58.25u
XRP3 r2   r3   vss  rppd  w=0.5u l=58.25u
XRP4 r3   r4   vss  rppd  w=0.5u l=58.25u
XRP5 r4   r5   vss  rppd  w=0.5u l=58.25u
XRP6 r5   r6   vss  rppd  w=0.5u l=58.25u
XRP7 r6   r7   vss  rppd  w=0.5u l=58.25u
XRP8 r7   b    vss  rppd  w=0.5u l=58.25u

* --- level shift --------------------------------------------------------------------------
* own-well followers lift 1.2 V
* The sources are 16 um2 each because at 1 um2 their mismatch alone was 3.4 % of Zt.
XPSA sa   vbp  vdd  vdd  sg13_hv_pmos w=4u   l=4u
XPSR sar  vbp  vdd  vdd  sg13_hv_pmos w=4u   l=4u
XPFA vss  a    sa   sa   sg13_hv_pmos w=4u   l=8u
XPFR vss  ar   sar  sar  sg13_hv_pmos w=4u   l=8u

* --- OTA ----------------------------------------------------------------------------------
* a drives the diode side: vctrl up, replica down, a down, vo down
XNA  da   sa   tail vss  sg13_hv_nmos w=10u  l=4u
XNR  vo   sar  tail vss  sg13_hv_nmos w=10u  l=4u
* 30 uA tail, UGF near 1 MHz
* At 1.5 units of vbn the load's V_DSAT is low enough for vctrl at ss, 70 C and 3.0 V with
* low passives.
XNT  tail vbn  vss  vss  sg13_hv_nmos w=3u   l=1u
* wide load, vo to 2.8 V at 3.0 V
XPLA da   da   vdd  vdd  sg13_hv_pmos w=40u  l=2u  ng=4
XPLR vo   da   vdd  vdd  sg13_hv_pmos w=40u  l=2u  ng=4

* --- vctrl filter -------------------------------------------------------------------------
* hv gate oxide to vss, MIM to vdd stacked over it
XCFN1 vss vctrl vss vss  sg13_hv_nmos w=10u  l=10u
XCFN2 vss vctrl vss vss  sg13_hv_nmos w=10u  l=10u
XCFN3 vss vctrl vss vss  sg13_hv_nmos w=10u  l=10u
XCFN4 vss vctrl vss vss  sg13_hv_nmos w=10u  l=10u
XCFN5 vss vctrl vss vss  sg13_hv_nmos w=10u  l=10u
XCFN6 vss vctrl vss vss  sg13_hv_nmos w=10u  l=10u
XCFT  vctrl vdd cap_cmim w=24u l=24u

* --- power-down hold ----------------------------------------------------------------------
* hold current into vo
* A short pd switch sits over long constant-gate devices.
XH3  da   pd   h1   vss  sg13_hv_nmos w=1u   l=0.6u
XH1  h1   vctrl h2  vss  sg13_hv_nmos w=0.3u l=10u
XH2  h2   vctrl h4  vss  sg13_hv_nmos w=0.3u l=10u
XH4  h4   vctrl h5  vss  sg13_hv_nmos w=0.3u l=10u
XH5  h5   vctrl h6  vss  sg13_hv_nmos w=0.3u l=10u
XH6  h6   vctrl h7  vss  sg13_hv_nmos w=0.3u l=10u
XH7  h7   vctrl vss vss  sg13_hv_nmos w=0.3u l=10u
* start-up of the hold, pd-gated, into the load's diode
* Without it the hold had a second state at RF's turn-on point, which it kept after a
* power-up, and the wake from it took 1.9 us at ss_cold. At 10 um long the power-down
* current reached 5.0 uA at ff_cold.
XHS  da   pd   vss  vss  sg13_hv_nmos w=0.3u l=20u
* clamp, three diodes at the hold current: vctrl 2.2 (ff_hot) to 2.8 V (ss_cold) in pd
* 67 x RF's W/L on a diode copy of in
XK   vctrl vctrl kb vss  sg13_hv_nmos w=1u   l=2u
XKI  kb   kb   kd   vss  sg13_hv_nmos w=1u   l=1u
* second diode, tie level about 2 V_T
* With one diode the tie level of 0.35 V left 3.3 V on the PMOS sources at ff.
XKI2 kd   kd   kc   vss  sg13_hv_nmos w=1u   l=1u
XKS  kc   pd   vss  vss  sg13_hv_nmos w=2u   l=0.6u
* PMOS source nodes tied to kb
* The ties keep vdd off every hv PMOS. b is tied as well because the sinks conduct at the
* tie level.
XMHM m    pd   kb   vss  sg13_hv_nmos w=0.3u l=1u
XMHN nc   pd   kb   vss  sg13_hv_nmos w=0.3u l=1u
XMHA sa   pd   kb   vss  sg13_hv_nmos w=0.3u l=1u
XMHR sar  pd   kb   vss  sg13_hv_nmos w=0.3u l=1u
XMHB b    pd   kb   vss  sg13_hv_nmos w=0.3u l=1u
.ends tia_replica
