* ------------------------------------------------------------------------------------------
* tia_cs.spice: cascoded common-source core stage
* ------------------------------------------------------------------------------------------
.subckt tia_cs in xo vbp vbpc vbnc vhold pd vdd vss

* --- input and cascode --------------------------------------------------------------------
* lv for gm per capacitance
* 2.0 mA at 20 uA/um, gm/ID about 11, gm about 22 mS
XM1  d1   in   vss  vss  sg13_lv_nmos w=100u l=0.13u ng=10
* hv cascode holds d1 near M1's V_GS
* 25 uA/um at the rated 0.6 um
XMC  xo   vbnc d1   vss  sg13_hv_nmos w=80u  l=0.6u  ng=8

* --- load ---------------------------------------------------------------------------------
* 95 units of vbp (1.9 mA)
* gm/ID about 3 for a small noise share
XMP1 sp   vbp  vdd  vdd  sg13_hv_pmos w=380u l=1u    ng=38
XMP2 xo   vbpc sp   vdd  sg13_hv_pmos w=190u l=0.5u  ng=19

* --- gain and pole ------------------------------------------------------------------------
* RL about 39 kohm, A0 about 280 with the cascodes' r_o
XRL1 rlt  rl1  vss  rppd  w=1u l=21.43u
XRL2 rl1  rl2  vss  rppd  w=1u l=21.43u
XRL3 rl2  rl3  vss  rppd  w=1u l=21.43u
XRL4 rl3  rl4  vss  rppd  w=1u l=21.43u
XRL5 rl4  rl5  vss  rppd  w=1u l=21.43u
XRL6 rl5  rl6  vss  rppd  w=1u l=21.43u
XRL7 rl6  xo   vss  rppd  w=1u l=21.43u
* RL returns to vss through its switch, off in pd
* The return is vss, not vdd, because from vdd the string put 26 uA/V of supply ripple into
* xo. The switch opens in power-down so that the xo clamp holds xo a V_T above vss.
* about 1.5 kohm on vbnc
XMRL rlt  vbnc vss  vss  sg13_hv_nmos w=3.5u l=0.6u
* Cx, open-loop pole
XCX  xo   vss  cap_cmim w=16u l=16u

* --- power-down ---------------------------------------------------------------------------
* xo clamp a V_T above vss
* The clamp keeps the loop follower off and fb at in's level.
XMXC xo   xo   xc   vss  sg13_hv_nmos w=1u   l=1u
XMXS xc   pd   vss  vss  sg13_hv_nmos w=1u   l=0.6u
* in held at vhold in pd
* The switch is hv so that kicks on the 1.32 V pd line are harmless.
XMH  in   pd   vhold vss sg13_hv_nmos w=0.3u l=0.6u
.ends tia_cs
