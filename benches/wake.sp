wake: pd released with a 15 MHz tone on; cycle amplitudes against the final one (post script)
* The supply ramps 0 to {vdd} in 10 us with pd HIGH (a channel of the ring that powers up
* unselected) and stays powered down to 30 us, so the power-down state has settled (held
* levels, not charge left over from an active spell). The tone (200 nA pp, 15 MHz) is on
* throughout; pd falls at 30 us (2 ns edge through 1 kohm). measure/wake.py reads wake.dat.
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
Vpd pds 0 PWL(0 {vlogic} 30u {vlogic} 30.002u 0)
Rpd pds pd 1k
X1 in out iref pd vdd 0 tia_channel
Cload out 0 2p
.option reltol=1e-4 method=gear
.save v(out) v(pd) v(x1.vctrl) v(in)
.control
tran 1n 36u 0 2n
meas tran vctrl_pd_v find v(x1.vctrl) at=29.9u
meas tran in_pd_v find v(in) at=29.9u
echo "vctrl_pd_v = $&vctrl_pd_v"
echo "in_pd_v = $&in_pd_v"
linearize v(out) v(pd)
wrdata wake.dat v(out) v(pd)
.endc
.end
