wake_long: wake after an active spell and a long power-down (the second review's case 1)
* The supply ramps 0 to {vdd} in 10 us with pd low; the channel is active to 20 us, so vctrl
* and the loops settle at their working levels; pd rises at 20 us and stays high for 40 us,
* long enough for vctrl to reach its held level rather than keep its active charge; pd falls
* at 60 us (2 ns edges through 1 kohm). The tone (200 nA pp, 15 MHz) is on throughout.
* measure/wake.py reads wake.dat (the first release after pd has been high).
.include circuits/tia_channel.spice
Vdd vdd 0 PWL(0 0 10u {vdd})
Vel el 0 0
Iel el in dc 0 sin(0 100n 15meg 0)
Cel in el 150f
Cpad in 0 350f
* 20 uA reference from the bench (10 Mohm, 1 pF output impedance), ramped with the supply
Iref 0 iref PWL(0 0 10u 20u)
Rsrc iref 0 10meg
Csrc iref 0 1p
Vpd pds 0 PWL(0 0 20u 0 20.002u {vlogic} 60u {vlogic} 60.002u 0)
Rpd pds pd 1k
X1 in out iref pd vdd 0 tia_channel
Cload out 0 2p
.option reltol=1e-4 method=gear
.save v(out) v(pd) v(x1.vctrl) v(in)
.control
tran 1n 66u 0 2n
meas tran vctrl_pd_v find v(x1.vctrl) at=59.9u
meas tran in_pd_v find v(in) at=59.9u
echo "vctrl_pd_v = $&vctrl_pd_v"
echo "in_pd_v = $&in_pd_v"
linearize v(out) v(pd)
wrdata wake.dat v(out) v(pd)
.endc
.end
