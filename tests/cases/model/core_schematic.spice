core_schematic: hand-written hierarchical tia_core
* ------------------------------------------------------------------------------------------
* core_schematic.spice: tia_core of three blocks
* ------------------------------------------------------------------------------------------
.subckt tia_core in xo fb vctrl vo vbp vbpc vbn vbnc vhold pd vdd vss
XCS  in   xo   vbp  vbpc vbnc vhold pd vdd vss tia_cs
XRF  in   fb   vctrl vss tia_rf
XREP vctrl vo  vbp  vbn  pd   vdd  vss tia_replica
.ends tia_core
