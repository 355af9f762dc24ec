ac: small-signal transimpedance |v(out)/i(element)| from 100 kHz to 500 MHz
* ------------------------------------------------------------------------------------------
* ac.sp: transimpedance, bandwidth and peaking
* ------------------------------------------------------------------------------------------
.include circuits/tia_channel.spice

* --- supply -------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}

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
* Starting guess only. Without it, one mismatch sample at ff_cold needed the transient
* fallback.
.nodeset v(x1.vctrl)=2.2 v(in)=0.55 v(x1.fb)=0.55
.control
* operating point
op
echo "vctrl_v = $&v(x1.vctrl)"
echo "in_v = $&v(in)"
echo "out_v = $&v(out)"

* transimpedance
ac dec 40 100k 500meg
let z = mag(v(out))
wrdata zt.dat z
meas ac z0 find z at=100k
meas ac z15 find z at=15meg
meas ac zmax max z

* bandwidth and peaking
let zn = z/z0
meas ac f3 when zn=0.70711 fall=1
let zt15 = z15/1e6
let pk = 20*log10(zmax/z0)
let bw = f3/1e6
let zt0 = z0/1e6

* flatness over the band
meas ac zbmax max z from=10meg to=20meg
meas ac zbmin min z from=10meg to=20meg
let flat = 20*log10(zbmax/zbmin)

* figures
echo "zt15_mohm = $&zt15"
echo "zt0_mohm = $&zt0"
echo "bw_mhz = $&bw"
echo "peaking_db = $&pk"
echo "flatness_db = $&flat"

* electrode over the channel, 200 fF more at in
alter cpad 550f
ac dec 40 100k 500meg
let ze = mag(v(out))
meas ac ze0 find ze at=100k
let zen = ze/ze0
meas ac fe3 when zen=0.70711 fall=1
let bwe = fe3/1e6
echo "bw_electrode_mhz = $&bwe"
.endc
.end
