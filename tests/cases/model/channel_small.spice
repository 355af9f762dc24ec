channel_small: hand-written channel wiring
* ------------------------------------------------------------------------------------------
* channel_small.spice: tia_channel after its include
* ------------------------------------------------------------------------------------------
.include circuits/tia_core.spice

.SUBCKT tia_channel in out iref pd vdd vss
XCORE in xo fb vctrl vctrl vbp vbpc vbn vbnc vhold pd vdd vss tia_core
XBUF  fb out vbp vbpc vdd vss tia_buf
.ends tia_channel

.subckt tia_other a b
R1 a b 1k
.ends tia_other
