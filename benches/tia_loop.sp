tia_loop: return ratio of the shunt loop, broken at fb
* ------------------------------------------------------------------------------------------
* tia_loop.sp: shunt-loop gain by double injection at fb
* ------------------------------------------------------------------------------------------
.include circuits/tia_channel.spice
.param vac=1 iac=0

* --- channel broken at fb -----------------------------------------------------------------
* Wired as tia_channel, except that the loop follower drives fbs and the probe Vi joins fbs
* to fb, so the bias does not move. A test keeps the two wirings equal.
.subckt tia_channel_lb in out iref pd vdd vss fb fbs
XBIAS iref pd vbp vbpc vbn vbnc vhold vbpb vbpcb vdd vss tia_bias
XCORE in xo fb vctrl vctrl vbp vbpc vbn vbnc vhold pd vdd vss tia_core
XSF   xo fbs vbp vbn pd vdd vss tia_sf
XBUF  fb out vbpb vbpcb vdd vss tia_buf
.ends tia_channel_lb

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
X1    in out iref pd vdd 0 fb fbs tia_channel_lb
Cload out   0     2p

* --- probe --------------------------------------------------------------------------------
Vi    fb    fbs   dc 0 ac {vac}
Ii    0     fb    dc 0 ac {iac}

* --- analysis -----------------------------------------------------------------------------
.option reltol=1e-4
.control
* voltage injection
ac dec 20 1k 1g
let tv = -v(fbs)/v(fb)

* current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1k 1g
let id = -i(Vi)
let ti = -id/(1 + id)

* return ratio
let T = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata tia_loop.dat T
.endc
.end
