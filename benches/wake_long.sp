wake_long: wake after an active spell and a long power-down
* ------------------------------------------------------------------------------------------
* wake_long.sp: wake after an active spell and long power-down
* ------------------------------------------------------------------------------------------
* The channel starts from its active operating point and runs 4 us with the tone on. pd is
* then held high for 40 us, in which the power-down hold takes vctrl from its active level to
* its held one, and is released at 44 us with the tone back on.
.include circuits/tia_channel.spice

* --- supply -------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}

* --- element ------------------------------------------------------------------------------
* The tone is off from 4 us to 43 us: the second source cancels the first after 60 periods
* and the third starts a whole number of periods later, so the phase at the release is kept.
Vel   el    0     0
Iel   el    in    dc 0 sin(0 100n 15meg 0)
Ioff  el    in    dc 0 sin(0 -100n 15meg 4u)
Ion   el    in    dc 0 sin(0 100n 15meg 43u)
Cel   in    el    150f
Cpad  in    0     350f

* --- reference and power-down -------------------------------------------------------------
Iref  0     iref  dc 20u
Rsrc  iref  0     10meg
Csrc  iref  0     1p
Vpd   pds   0     PWL(0 0 4u 0 4.002u {vlogic} 44u {vlogic} 44.002u 0)
Rpd   pds   pd    1k

* --- channel ------------------------------------------------------------------------------
X1    in out iref pd vdd 0 tia_channel
Cload out   0     2p

* --- step pacer ---------------------------------------------------------------------------
* Isolated from the channel. The truncation error of these two charges, in quadrature from
* 43.9 us, holds the time step near 1.5 ns (at most 2.2 ns) in the release record, while
* the power-down before it runs in steps of up to 4 ns.
Vpace1 pace1 0    dc 0 sin(0 1 20meg 43.9u)
Cpace1 pace1 0    1p
Vpace2 pace2 0    dc 0 sin(0 1 20meg 43.9u 0 90)
Cpace2 pace2 0    1p

* --- analysis -----------------------------------------------------------------------------
.option reltol=1e-4 method=gear
.nodeset v(x1.vctrl)=2.2 v(in)=0.55 v(x1.fb)=0.55
.save v(out) v(pd) v(x1.vctrl) v(in)
.control
tran 1n 50u 0 4n

* ngspice falls back to a transient operating point without an error, so the start is
* checked: vctrl must hold within 10 mV through the active spell.
meas tran vctrl_start_v find v(x1.vctrl) at=0
meas tran vctrl_active_v find v(x1.vctrl) at=3.9u
let start_drift = abs(vctrl_active_v - vctrl_start_v)
if start_drift > 0.01
  echo "Error: vctrl moved $&start_drift V in the active spell: the operating point was not settled"
end
echo "vctrl_active_v = $&vctrl_active_v"

* levels held in power-down
meas tran vctrl_pd_v find v(x1.vctrl) at=43.9u
meas tran in_pd_v find v(in) at=43.9u
echo "vctrl_pd_v = $&vctrl_pd_v"
echo "in_pd_v = $&in_pd_v"

* release record
linearize v(out) v(pd)
wrdata wake.dat v(out) v(pd)
.endc
.end
