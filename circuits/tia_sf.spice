* ------------------------------------------------------------------------------------------
* tia_sf.spice: loop source follower from xo to fb, xo clamps
* ------------------------------------------------------------------------------------------
.subckt tia_sf xo fb vbp vbn pd vdd vss

* --- follower -----------------------------------------------------------------------------
* 0.3 mA, gm about 2 mS, pole near 1 GHz with fb's 0.3 pF
XMS  sd   xo   fb   vss  sg13_hv_nmos w=27u  l=0.6u  ng=3
XMK  fb   vbn  vss  vss  sg13_hv_nmos w=30u  l=1u    ng=3

* --- drain drop ---------------------------------------------------------------------------
* drain a PMOS V_T below vdd
* fb falls to vss when the loop saturates at wake and to about 0.1 V at compression, so the
* follower's drain is held a PMOS V_T below vdd.
XMSP sd   sd   vdd  vdd  sg13_hv_pmos w=60u  l=0.5u  ng=6
* bleed into fb, off in pd
XMSB fb   vbp  sd   sd   sg13_hv_pmos w=4u   l=1u

* --- power-down clamp ---------------------------------------------------------------------
* xo clamp at pd entry
* The clamp sinks the core load's decaying current to keep xo under 3.3 V. Its gate is fed
* through 20 kohm because xo's step would otherwise kick the pd line of the core's lv hold.
XCLX xo   xo   xcl  vss  sg13_hv_nmos w=10u  l=1u    ng=2
XCLS xcl  pdr  vss  vss  sg13_hv_nmos w=40u  l=0.6u  ng=4
XRPD pd   pdr  vss  rhigh w=0.5u l=7u

* --- overload clamp -----------------------------------------------------------------------
* xo limited to 2.4 to 2.9 V
* When a transmit burst pulls in low, the load drives xo toward vdd, and at 3.6 V it passed
* 3.3 V on every gate tied to xo. A clamp into fb cannot help, because fb follows xo up and
* sinks only the follower's 0.3 mA, so the clamp sinks to vss above vbn + V_GS + V_SG.
* sense diode, one V_GS above the comparator
XOVD xo   xo   ovq  vss  sg13_hv_nmos w=4u   l=0.6u
* comparator on vbn, own well at its source
XOVP ovg  vbn  ovq  ovq  sg13_hv_pmos w=10u  l=0.5u
* 2 uA holds ovg at vss below the knee
XOVK ovg  vbn  vss  vss  sg13_hv_nmos w=1u   l=5u
* sinks the load, 1.9 mA at ovg about 2 V
XOVN xo   ovg  vss  vss  sg13_hv_nmos w=10u  l=0.6u
* pulls fb under xo in a burst
* At 3.0 V the knee sits at the rail, so fb followed xo to 1.45 V and the divider lifted the
* feedback line's gate 0.53 V above vctrl, past 3.3 V where vctrl is highest.
XOVF fb   ovg  vss  vss  sg13_hv_nmos w=20u  l=0.6u  ng=2
* edge kick from fb, 150 fF
* xo rises at 1.4 V/ns in overload, faster than the sense path turns XOVN on, so fb's edge
* lifts ovg ahead of it. The kick comes from fb because on xo it raised Zt by 0.5 %. It is
* sized with XOVF's gate on ovg, so that a burst's first edge turns XOVF on.
XOVC fb   ovg  cap_cmim w=10u l=10u
* off in pd, so the power-down clamp holds xo a V_T above vss
XOVS ovg  pdr  vss  vss  sg13_hv_nmos w=0.3u l=0.6u
Cw_ovq ovq vss 2f $ wire load (est.)
Cw_ovg ovg vss 5f $ wire load (est.)
.ends tia_sf
