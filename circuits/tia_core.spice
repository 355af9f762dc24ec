* ------------------------------------------------------------------------------------------
* tia_core.spice: drawn core, stage, feedback line and replica
* ------------------------------------------------------------------------------------------
.include circuits/tia_cs.spice
.include circuits/tia_rf.spice
.include circuits/tia_replica.spice

.subckt tia_core in xo fb vctrl vo vbp vbpc vbn vbnc vhold pd vdd vss
XCS  in   xo   vbp  vbpc vbnc vhold pd vdd vss tia_cs
XRF  in   fb   vctrl vss tia_rf
XREP vctrl vo  vbp  vbn  pd   vdd  vss tia_replica
.ends tia_core
