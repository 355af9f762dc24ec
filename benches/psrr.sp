psrr: supply rejection referred to the input, 100 kHz to 100 MHz
* ------------------------------------------------------------------------------------------
* psrr.sp: supply ripple at out, referred to the input through Zt
* ------------------------------------------------------------------------------------------
.include circuits/tia_channel.spice

* --- supply with ripple -------------------------------------------------------------------
Vdd   vdds  0     {vdd}
Vrip  vdd   vdds  dc 0 ac 0

* --- element ------------------------------------------------------------------------------
Vel   el    0     0
Iel   el    in    dc 0 ac 1
Cel   in    el    150f
Cpad  in    0     350f

* --- reference and power-down -------------------------------------------------------------
Iref  0     iref  dc 20u
Rsrc  iref  0     10meg
Csrc  iref  0     1p
Vpd   pds   0     0
Rpd   pds   pd    1k

* --- channel ------------------------------------------------------------------------------
X1    in out iref pd vdd 0 tia_channel
Cload out   0     2p

* --- analysis -----------------------------------------------------------------------------
.option reltol=1e-4
.nodeset v(x1.vctrl)=2.2 v(in)=0.55 v(x1.fb)=0.55
.control
op

* transimpedance
ac lin 21 10meg 20meg
let zt = mag(v(out))

* ripple, element silent
alter iel acmag=0
alter vrip acmag=1
ac lin 21 10meg 20meg
let rip = mag(v(out))
let rin = rip/ac1.zt
wrdata psrr.dat rip rin mag(v(x1.xo)) mag(v(x1.fb)) mag(v(x1.vctrl)) mag(v(in))

* figures
meas ac rin_max max rin
meas ac rip15 find rip at=15meg
let rin_nav = rin_max*1e9
let rip15_db = 20*log10(rip15)
echo "psrr_na_per_v = $&rin_nav"
echo "out_vdd15_db = $&rip15_db"
.endc
.end
