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
* drain held under vdd in pd
* With no current through XMSP the drain floated to vdd while the clamp held xo at a V_T,
* which left 3.30 V from drain to gate at ff_hot. fb sits a V_T above xo only in pd, so
* this device passes tens of nA there and is off while active.
XMSD sd   fb   xo   vss  sg13_hv_nmos w=1u   l=1u

* --- power-down clamp ---------------------------------------------------------------------
* xo clamp at pd entry
* The clamp sinks the core load's decaying current to keep xo under 3.3 V. Its gate is fed
* through 20 kohm because xo's step would otherwise kick the pd line of the core's lv hold.
XCLX xo   xo   xcl  vss  sg13_hv_nmos w=10u  l=1u    ng=2
XCLS xcl  pdr  vss  vss  sg13_hv_nmos w=40u  l=0.6u  ng=4
XRPD pd   pdr  vss  rhigh w=0.5u l=7u

* --- overload clamp -----------------------------------------------------------------------
* xo held under vdd - 0.2 V in a burst
* When a transmit burst pulls in low, the load drives xo toward vdd, and at 3.6 V it passed
* 3.3 V on every gate tied to xo. A clamp into fb cannot help, because fb follows xo up and
* sinks only the follower's 0.3 mA, so the clamp sinks to vss above vbn + 2 V_SG.
* sense diode, PMOS in its own well
* An NMOS diode here carried 0.4 V of body effect, and the knee sat at the rail at 3.0 V.
XOVD ovq  ovq  xo   xo   sg13_hv_pmos w=4u   l=0.5u
* comparator on vbn, own well at its source
XOVP ovg  vbn  ovq  ovq  sg13_hv_pmos w=10u  l=0.5u
* 2 uA holds ovg at vss below the knee
XOVK ovg  vbn  vss  vss  sg13_hv_nmos w=1u   l=5u
* sinks the load, 1.9 mA at ovg about 2 V
XOVN xo   ovg  vss  vss  sg13_hv_nmos w=10u  l=0.6u
* pulls fb under xo in a burst
* fb follows xo to 1.45 V at 3.0 V, and the divider then lifts the feedback line's gate
* 0.55 V above vctrl, past 3.3 V where vctrl is highest.
XOVF fb   ovg  vss  vss  sg13_hv_nmos w=10u  l=0.6u
* edge kick from fb
* xo rises at 1.4 V/ns in overload, faster than the sense path turns XOVN on, so fb's edge
* lifts ovg ahead of it. The kick comes from fb because on xo it raised Zt by 0.5 %. In
* normal swing it moves ovg by less than 0.3 V, under XOVN's threshold.
XOVC fb   ovg  cap_cmim w=6u l=6u
* off in pd, so the power-down clamp holds xo a V_T above vss
XOVS ovg  pdr  vss  vss  sg13_hv_nmos w=0.3u l=0.6u
Cw_ovq ovq vss 2f $ wire load (est.)
Cw_ovg ovg vss 5f $ wire load (est.)
.ends tia_sf
