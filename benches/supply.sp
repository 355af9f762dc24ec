supply: supply current from a transient, active then powered down
* Supply ramp 0 to {vdd} in 10 us with pd low; active current averaged over 25 to 30 us; pd
* rises at 30 us (2 ns edge, 1 kohm); powered-down current averaged over 55 to 60 us. The
* 20 uA reference comes from its own bench source and is not in the supply current.
.include circuits/tia_channel.spice
Vdd vdd 0 PWL(0 0 10u {vdd})
Vel el 0 0
Iel el in dc 0
Cel in el 150f
Cpad in 0 350f
* 20 uA reference from the bench (10 Mohm, 1 pF output impedance), ramped with the supply
Iref 0 iref PWL(0 0 10u 20u)
Rsrc iref 0 10meg
Csrc iref 0 1p
Vpd pds 0 PWL(0 0 30u 0 30.002u {vlogic})
Rpd pds pd 1k
X1 in out iref pd vdd 0 tia_channel
Cload out 0 2p
.option reltol=1e-4 method=gear
.save i(Vdd) v(out) v(x1.vctrl) v(in)
.control
tran 5n 60u 0 20n
meas tran ia avg i(Vdd) from=25u to=30u
meas tran ip avg i(Vdd) from=55u to=60u
let idd_a = -ia*1e3
let idd_p = -ip*1e6
echo "idd_active_ma = $&idd_a"
echo "idd_pd_ua = $&idd_p"
.endc
.end
