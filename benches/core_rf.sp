core_rf: the feedback device's resistance at DC as the replica loop sets it
* ------------------------------------------------------------------------------------------
* core_rf.sp: RF at DC on the drawn core
* ------------------------------------------------------------------------------------------
* The core runs with its own bias block and loop follower, so in and vctrl sit at their
* working levels.
.include circuits/tia_core.spice
.include circuits/tia_bias.spice
.include circuits/tia_sf.spice

* --- supplies and sources -----------------------------------------------------------------
Vdd   vdd   0     {vdd}
Iref  0     iref  dc 20u
Rsrc  iref  0     10meg
Vpd   pd    0     0
Iin   0     in    dc 0

* --- core under test ----------------------------------------------------------------------
XB    iref pd vbp vbpc vbn vbnc vhold vbpb vbpcb vdd 0 tia_bias
XC    in xo fb vctrl vctrl vbp vbpc vbn vbnc vhold pd vdd 0 tia_core
XS    xo fb vbp vbn pd vdd 0 tia_sf

* --- analysis -----------------------------------------------------------------------------
.option reltol=1e-4
.control
* fb below in for -100 and +100 nA into in
dc Iin -100n 100n 200n
let drop = v(fb) - v(in)
let rf = (drop[0] - drop[1]) / 200e-9 / 1e6
echo "rf_dc_mohm = $&rf"
.endc
.end
