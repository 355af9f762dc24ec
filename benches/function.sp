function: whole channel from a supply ramp, then a 15 MHz burst of 200 nA pp at the element
* ------------------------------------------------------------------------------------------
* function.sp: whole channel from power-up to a 15 MHz burst
* ------------------------------------------------------------------------------------------
* The tone starts at 25 us, after the bias and both loops have started up from the
* supply ramp.
.include circuits/tia_channel.spice

* --- supply ramp --------------------------------------------------------------------------
Vdd   vdd   0     PWL(0 0 10u {vdd})

* --- element ------------------------------------------------------------------------------
Vel   el    0     0
Iel   el    in    dc 0 sin(0 100n 15meg 25u)
Cel   in    el    150f
Cpad  in    0     350f

* --- reference and power-down -------------------------------------------------------------
* reference ramped with the supply
Iref  0     iref  PWL(0 0 10u 20u)
Rsrc  iref  0     10meg
Csrc  iref  0     1p
* pd held low
Vpd   pds   0     PWL(0 0 1u 0)
Rpd   pds   pd    1k

* --- channel ------------------------------------------------------------------------------
X1    in out iref pd vdd 0 tia_channel
Cload out   0     2p

* --- step pacer ---------------------------------------------------------------------------
* Isolated from the channel. The truncation error of these two charges, in quadrature from
* 24.9 us, holds the time step near 1.5 ns (at most 2.2 ns) under the tone, while the
* start-up before it runs in steps of up to 4 ns.
Vpace1 pace1 0    dc 0 sin(0 1 20meg 24.9u)
Cpace1 pace1 0    1p
Vpace2 pace2 0    dc 0 sin(0 1 20meg 24.9u 0 90)
Cpace2 pace2 0    1p

* --- analysis -----------------------------------------------------------------------------
.option reltol=1e-4 method=gear
.save v(out) v(in) v(x1.fb) v(x1.xo) v(x1.vctrl) v(vdd)
.control
tran 0.5n 27u 0 4n
* operating levels before the tone
meas tran vctrl_v find v(x1.vctrl) at=24u
meas tran in_v find v(in) at=24u
meas tran fb_v find v(x1.fb) at=24u
meas tran xo_v find v(x1.xo) at=24u
meas tran out_v find v(out) at=24u

* amplitude over the last 15 periods
meas tran omax max v(out) from=26u to=27u
meas tran omin min v(out) from=26u to=27u
let zt = (omax - omin)/200e-9/1e6

* figures
echo "zt_mohm = $&zt"
echo "vctrl_v = $&vctrl_v"
echo "in_v = $&in_v"
echo "fb_v = $&fb_v"
echo "xo_v = $&xo_v"
echo "out_v = $&out_v"
.endc
.end
