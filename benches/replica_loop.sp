replica_loop: return ratio of the replica loop, broken at vctrl
* ------------------------------------------------------------------------------------------
* replica_loop.sp: replica-loop gain by double injection at vctrl
* ------------------------------------------------------------------------------------------
.include circuits/tia_channel.spice
.param vac=1 iac=0

* --- channel broken at vctrl --------------------------------------------------------------
* Wired as tia_channel, except that the core's OTA output vo reaches vctrl through the
* probe Vi. A test keeps the two wirings equal.
.subckt tia_channel_lr in out iref pd vdd vss vctrl vo
XBIAS iref pd vbp vbpc vbn vbnc vhold vbpb vbpcb vdd vss tia_bias
XCORE in xo fb vctrl vo vbp vbpc vbn vbnc vhold pd vdd vss tia_core
XSF   xo fb vbp vbn pd vdd vss tia_sf
XBUF  fb out vbpb vbpcb vdd vss tia_buf
.ends tia_channel_lr

* --- supply -------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}

* --- element ------------------------------------------------------------------------------
Vel   el    0     0
Iel   el    in    dc 0
Cel   in    el    150f
Cpad  in    0     350f

* --- reference and power-down -------------------------------------------------------------
Iref  0     iref  dc 20u
Rsrc  iref  0     10meg
Csrc  iref  0     1p
Vpd   pds   0     0
Rpd   pds   pd    1k

* --- channel ------------------------------------------------------------------------------
X1    in out iref pd vdd 0 vctrl vo tia_channel_lr
Cload out   0     2p

* --- probe --------------------------------------------------------------------------------
Vi    vctrl vo    dc 0 ac {vac}
Ii    0     vctrl dc 0 ac {iac}

* --- analysis -----------------------------------------------------------------------------
.option reltol=1e-4
.control
* voltage injection
ac dec 20 10 1g
let tv = -v(vo)/v(vctrl)

* current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10 1g
let id = -i(Vi)
let ti = -id/(1 + id)

* return ratio
let T = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata replica_loop.dat T
.endc
.end
