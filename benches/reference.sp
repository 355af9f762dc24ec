reference: zero-TC reference string at 0 and 70 C
* ------------------------------------------------------------------------------------------
* reference.sp: reference string and its rhigh segment over temperature
* ------------------------------------------------------------------------------------------
* rhigh_tc_ppm is printed to show that ngspice applies the kit's coefficient (about
* -2300 ppm/K).
.include circuits/tia_channel.spice

* --- supply -------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}

* --- element ------------------------------------------------------------------------------
Vel   el    0     0
Iel   el    in    dc 0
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
.control
* 0 C
option temp=0
op
let i0 = abs(@n.x1.xcore.xrep.xpr1.nsg13_hv_pmos[ids]) + abs(@n.x1.xcore.xrep.xpr2.nsg13_hv_pmos[ids])
let r0 = (v(x1.xcore.xrep.ar) - v(x1.xcore.xrep.b))/i0
let h0 = (v(x1.xcore.xrep.ar) - v(x1.xcore.xrep.r0))/i0
set r0v = $&r0
set h0v = $&h0

* 27 C
option temp=27
op
let i27 = abs(@n.x1.xcore.xrep.xpr1.nsg13_hv_pmos[ids]) + abs(@n.x1.xcore.xrep.xpr2.nsg13_hv_pmos[ids])
let r27 = (v(x1.xcore.xrep.ar) - v(x1.xcore.xrep.b))/i27
let h27 = (v(x1.xcore.xrep.ar) - v(x1.xcore.xrep.r0))/i27
set r27v = $&r27
set h27v = $&h27

* 70 C
option temp=70
op
let i70 = abs(@n.x1.xcore.xrep.xpr1.nsg13_hv_pmos[ids]) + abs(@n.x1.xcore.xrep.xpr2.nsg13_hv_pmos[ids])
let r70 = (v(x1.xcore.xrep.ar) - v(x1.xcore.xrep.b))/i70
let h70 = (v(x1.xcore.xrep.ar) - v(x1.xcore.xrep.r0))/i70
set r70v = $&r70
set h70v = $&h70

* figures
let rk0 = $r0v/1e3
let rk70 = $r70v/1e3
let tc = ($r70v - $r0v)/($r27v*70)*1e6
let htc = ($h70v - $h0v)/($h27v*70)*1e6
echo "rref_0c_kohm = $&rk0"
echo "rref_70c_kohm = $&rk70"
echo "rref_tc_ppm = $&tc"
echo "rhigh_tc_ppm = $&htc"
.endc
.end
