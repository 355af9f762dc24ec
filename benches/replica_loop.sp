replica_loop: return ratio of the replica loop, broken at vctrl
* ------------------------------------------------------------------------------------------
* replica_loop.sp: replica-loop gain by double injection at vctrl
* ------------------------------------------------------------------------------------------
* The channel is wired as circuits/tia_channel.spice, with the core's OTA output vo joined to
* vctrl through a 0 V probe; a test keeps the two wirings equal.
.include circuits/tia_channel.spice
.param vac=1 iac=0
.subckt tia_channel_lr in out iref pd vdd vss vctrl vo
XBIAS iref pd vbp vbpc vbn vbnc vhold vdd vss tia_bias
XCORE in xo fb vctrl vo vbp vbpc vbn vbnc vhold pd vdd vss tia_core
XSF   xo fb vbp vbn pd vdd vss tia_sf
XBUF  fb out vbp vbpc vdd vss tia_buf
.ends tia_channel_lr
Vdd vdd 0 {vdd}
Vel el 0 0
Iel el in dc 0
Cel in el 150f
Cpad in 0 350f
Iref 0 iref dc 20u
Rsrc iref 0 10meg
Csrc iref 0 1p
Vpd pds 0 0
Rpd pds pd 1k
X1 in out iref pd vdd 0 vctrl vo tia_channel_lr
Cload out 0 2p
Vi vctrl vo dc 0 ac {vac}
Ii 0 vctrl dc 0 ac {iac}
.option reltol=1e-4
.control
ac dec 20 10 1g
let tv = -v(vo)/v(vctrl)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10 1g
let id = -i(Vi)
let ti = -id/(1 + id)
let T = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata replica_loop.dat T
.endc
.end
