wake: pd released with a 15 MHz tone on, gain against its final value
* ------------------------------------------------------------------------------------------
* wake.sp: release from a settled power-down
* ------------------------------------------------------------------------------------------
* pd is high through the supply ramp, so the first operating point (vdd at 0) solves
* directly.
.include circuits/tia_channel.spice

* --- supply ramp --------------------------------------------------------------------------
Vdd   vdd   0     PWL(0 0 10u {vdd})

* --- element ------------------------------------------------------------------------------
Vel   el    0     0
* tone from 29 us, a whole number of periods before the release
Iel   el    in    dc 0 sin(0 100n 15meg 29u)
Cel   in    el    150f
Cpad  in    0     350f

* --- reference and power-down -------------------------------------------------------------
* reference ramped with the supply
Iref  0     iref  PWL(0 0 10u 20u)
Rsrc  iref  0     10meg
Csrc  iref  0     1p
Vpd   pds   0     PWL(0 {vlogic} 30u {vlogic} 30.002u 0)
Rpd   pds   pd    1k

* --- channel ------------------------------------------------------------------------------
X1    in out iref pd vdd 0 tia_channel
Cload out   0     2p

* --- step pacer ---------------------------------------------------------------------------
* Isolated from the channel. The truncation error of these two charges, in quadrature from
* 29.9 us, holds the time step near 1.5 ns (at most 2.2 ns) in the release record, while the
* ramp and power-down before it run in steps of up to 4 ns.
Vpace1 pace1 0    dc 0 sin(0 1 20meg 29.9u)
Cpace1 pace1 0    1p
Vpace2 pace2 0    dc 0 sin(0 1 20meg 29.9u 0 90)
Cpace2 pace2 0    1p

* --- analysis -----------------------------------------------------------------------------
.option reltol=1e-4 method=gear
.save v(out) v(pd) v(x1.vctrl) v(in)
.control
tran 1n 36u 0 4n
* levels held in power-down
meas tran vctrl_pd_v find v(x1.vctrl) at=29.9u
meas tran in_pd_v find v(in) at=29.9u
echo "vctrl_pd_v = $&vctrl_pd_v"
echo "in_pd_v = $&in_pd_v"

* release record
linearize v(out) v(pd)
wrdata wake.dat v(out) v(pd)
.endc
.end
