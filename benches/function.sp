function: whole channel from a supply ramp, then a 15 MHz burst of 200 nA pp at the element
* The supply ramps from 0 to {vdd} in 10 us with pd low, so the bias, the replica loop and the
* shunt loop start up on their own; the tone starts at 25 us, after they settle, and the
* output amplitude over the last 15 cycles (26 to 27 us) over the input amplitude is Zt.
.include circuits/tia_channel.spice
Vdd vdd 0 PWL(0 0 10u {vdd})
* element: current source into `in`, 150 fF to its bias electrode (AC ground), 350 fF of pad
* and routing to vss
Vel el 0 0
Iel el in dc 0 sin(0 100n 15meg 25u)
Cel in el 150f
Cpad in 0 350f
* 20 uA reference from the bench: a real source (10 Mohm, 1 pF output impedance), powered
* from the same rail, so it ramps up with the supply
Iref 0 iref PWL(0 0 10u 20u)
Rsrc iref 0 10meg
Csrc iref 0 1p
* pd from 1.2 V logic through 1 kohm with 2 ns edges: held low (active) here
Vpd pds 0 PWL(0 0 1u 0)
Rpd pds pd 1k
X1 in out iref pd vdd 0 tia_channel
Cload out 0 2p
.option reltol=1e-4 method=gear
.save v(out) v(in) v(x1.fb) v(x1.xo) v(x1.vctrl) v(vdd)
.control
tran 0.5n 27u 0 2n
meas tran vctrl_v find v(x1.vctrl) at=24u
meas tran in_v find v(in) at=24u
meas tran fb_v find v(x1.fb) at=24u
meas tran xo_v find v(x1.xo) at=24u
meas tran out_v find v(out) at=24u
meas tran omax max v(out) from=26u to=27u
meas tran omin min v(out) from=26u to=27u
let zt = (omax - omin)/200e-9/1e6
echo "zt_mohm = $&zt"
echo "vctrl_v = $&vctrl_v"
echo "in_v = $&in_v"
echo "fb_v = $&fb_v"
echo "xo_v = $&xo_v"
echo "out_v = $&out_v"
.endc
.end
