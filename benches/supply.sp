supply: supply current from a transient, active then powered down
* ------------------------------------------------------------------------------------------
* supply.sp: active and powered-down supply current
* ------------------------------------------------------------------------------------------
* The 20 uA reference comes from its own bench source, so it is not in the supply
* current.
.include circuits/tia_channel.spice

* --- supply ramp --------------------------------------------------------------------------
Vdd   vdd   0     PWL(0 0 10u {vdd})

* --- element ------------------------------------------------------------------------------
Vel   el    0     0
Iel   el    in    dc 0
Cel   in    el    150f
Cpad  in    0     350f

* --- reference and power-down -------------------------------------------------------------
* reference ramped with the supply
Iref  0     iref  PWL(0 0 10u 20u)
Rsrc  iref  0     10meg
Csrc  iref  0     1p
Vpd   pds   0     PWL(0 0 30u 0 30.002u {vlogic})
Rpd   pds   pd    1k

* --- channel ------------------------------------------------------------------------------
X1    in out iref pd vdd 0 tia_channel
Cload out   0     2p

* --- analysis -----------------------------------------------------------------------------
.option reltol=1e-4 method=gear
.save i(Vdd) v(out) v(x1.vctrl) v(in)
.control
tran 5n 60u 0 20n
* active, then powered down
meas tran ia avg i(Vdd) from=25u to=30u
meas tran ip avg i(Vdd) from=55u to=60u

* figures
let idd_a = -ia*1e3
let idd_p = -ip*1e6
echo "idd_active_ma = $&idd_a"
echo "idd_pd_ua = $&idd_p"
.endc
.end
