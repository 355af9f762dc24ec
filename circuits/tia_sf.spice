* ------------------------------------------------------------------------------------------
* tia_sf.spice: loop source follower from xo to fb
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
.ends tia_sf
