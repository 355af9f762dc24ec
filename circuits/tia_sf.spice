* ------------------------------------------------------------------------------------------
* tia_sf.spice: loop source follower from xo to fb
* ------------------------------------------------------------------------------------------
.subckt tia_sf xo fb vbp vbn pd vdd vss

* --- follower -----------------------------------------------------------------------------
* 0.3 mA, gm about 2 mS: its pole with fb's 0.3 pF sits near 1 GHz
XMS  sd   xo   fb   vss  sg13_hv_nmos w=27u  l=0.6u  ng=3
XMK  fb   vbn  vss  vss  sg13_hv_nmos w=30u  l=1u    ng=3

* --- drain drop ---------------------------------------------------------------------------
* fb reaches vss when the loop saturates at the wake and near 0.1 V at compression, so the
* follower's drain sits a PMOS V_T below vdd. The PMOS bleed into fb shares vdd - vbp with
* the diode when XMS is off, and is off in power-down
XMSP sd   sd   vdd  vdd  sg13_hv_pmos w=60u  l=0.5u  ng=6
XMSB fb   vbp  sd   sd   sg13_hv_pmos w=4u   l=1u

* --- power-down clamp ---------------------------------------------------------------------
* sinks the core load's decaying current at pd entry, so xo stays under 3.3 V; its gate is
* fed through 20 kohm so xo's step does not kick the pd line that the core's lv hold sees
XCLX xo   xo   xcl  vss  sg13_hv_nmos w=10u  l=1u    ng=2
XCLS xcl  pdr  vss  vss  sg13_hv_nmos w=40u  l=0.6u  ng=4
XRPD pd   pdr  vss  rhigh w=0.5u l=7u
.ends tia_sf
