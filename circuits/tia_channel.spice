* ------------------------------------------------------------------------------------------
* tia_channel.spice: one receive channel, core with bias and followers
* ------------------------------------------------------------------------------------------
.include circuits/tia_core.spice

.subckt tia_channel in out iref pd vdd vss
XBIAS iref pd vbp vbpc vbn vbnc vhold vbpb vbpcb vdd vss tia_bias
XCORE in xo fb vctrl vctrl vbp vbpc vbn vbnc vhold pd vdd vss tia_core
XSF   xo fb vbp vbn pd vdd vss tia_sf
XBUF  fb out vbpb vbpcb vdd vss tia_buf
.ends tia_channel
