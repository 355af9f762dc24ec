stress: terminal-pair voltages over the supply ramp, power-down and two active spells
* ------------------------------------------------------------------------------------------
* stress.sp: device ratings over ramp, power-down and pd edges
* ------------------------------------------------------------------------------------------
* pd is high through the supply ramp, so the first operating point (vdd at 0) solves
* directly. The windows of measure/stress.py follow this timing: ramp 0 to 10 us, pd
* 10 to 20, 35 to 37 and 45 to 50 us, active 20 to 35 us with a transmit burst at 30 us
* and 37 to 45 us. The release at 37 us follows 2 us of power-down after an active spell,
* when the load's lines are still on their way to vdd; the one at 20 us follows the ramp.
.include circuits/tia_channel.spice

* --- supply ramp --------------------------------------------------------------------------
Vdd   vdd   0     PWL(0 0 10u {vdd})

* --- element ------------------------------------------------------------------------------
Vel   el    0     0
Iel   el    in    dc 0
Cel   in    el    150f
Cpad  in    0     350f

* --- transmit burst -----------------------------------------------------------------------
* three periods of 20 uA pp at 15 MHz, 10 us into the active spell; the second source
* cancels the first from the burst's end
Ibst1 el    in    dc 0 sin(0 10u 15meg 30u)
Ibst2 el    in    dc 0 sin(0 -10u 15meg 30.2u)

* --- reference and power-down -------------------------------------------------------------
* reference ramped with the supply
Iref  0     iref  PWL(0 0 10u 20u)
Rsrc  iref  0     10meg
Csrc  iref  0     1p
Vpd   pds   0     PWL(0 {vlogic} 20u {vlogic} 20.002u 0 35u 0 35.002u {vlogic}
+                       37u {vlogic} 37.002u 0 45u 0 45.002u {vlogic})
Rpd   pds   pd    1k

* --- channel ------------------------------------------------------------------------------
X1    in out iref pd vdd 0 tia_channel
Cload out   0     2p

* --- analysis -----------------------------------------------------------------------------
* rshunt (1 Tohm on every node, pA at 3.6 V) lets the solver through the burst's first edge
* at ff_hot, where it stopped with a timestep too small at node in.
.option reltol=1e-4 method=gear rshunt=1e12
* Every channel node is saved and no kit-internal node, because the PSP instances add
* about 1300. measure/stress.py --update-deck rewrites the list from the netlists.
* begin save list (written by measure/stress.py --update-deck)
.save v(el) v(in) v(iref) v(out) v(pd) v(pds) v(vdd) v(x1.fb) v(x1.vbn) v(x1.vbnc) v(x1.vbp)
+ v(x1.vbpb) v(x1.vbpc) v(x1.vbpcb) v(x1.vctrl) v(x1.vhold) v(x1.xbias.bpn) v(x1.xbias.k1)
+ v(x1.xbias.k2) v(x1.xbias.kt) v(x1.xbias.kx1) v(x1.xbias.kx2) v(x1.xbias.n0c) v(x1.xbias.n1c)
+ v(x1.xbias.n2c) v(x1.xbias.n2d) v(x1.xbias.n3b) v(x1.xbias.n3c) v(x1.xbias.n4c)
+ v(x1.xbias.n4m) v(x1.xbias.nb1) v(x1.xbias.nb2) v(x1.xbias.ntc) v(x1.xbias.nxc)
+ v(x1.xbias.q1) v(x1.xbias.qh) v(x1.xbias.t) v(x1.xbias.vbn_r) v(x1.xbias.vbnc_r)
+ v(x1.xbias.vbp_r) v(x1.xbias.vbpc_r) v(x1.xbias.vmid) v(x1.xbias.x) v(x1.xbuf.sb)
+ v(x1.xcore.xcs.d1) v(x1.xcore.xcs.rl1) v(x1.xcore.xcs.rl2) v(x1.xcore.xcs.rl3)
+ v(x1.xcore.xcs.rl4) v(x1.xcore.xcs.rl5) v(x1.xcore.xcs.rl6) v(x1.xcore.xcs.rlt)
+ v(x1.xcore.xcs.sp) v(x1.xcore.xcs.xc) v(x1.xcore.xrep.a) v(x1.xcore.xrep.ar)
+ v(x1.xcore.xrep.b) v(x1.xcore.xrep.da) v(x1.xcore.xrep.h1) v(x1.xcore.xrep.h2)
+ v(x1.xcore.xrep.h4) v(x1.xcore.xrep.h5) v(x1.xcore.xrep.h6) v(x1.xcore.xrep.h7)
+ v(x1.xcore.xrep.kb) v(x1.xcore.xrep.kc) v(x1.xcore.xrep.kd) v(x1.xcore.xrep.m)
+ v(x1.xcore.xrep.mi) v(x1.xcore.xrep.nc) v(x1.xcore.xrep.r0) v(x1.xcore.xrep.r1)
+ v(x1.xcore.xrep.r2) v(x1.xcore.xrep.r3) v(x1.xcore.xrep.r4) v(x1.xcore.xrep.r5)
+ v(x1.xcore.xrep.r6) v(x1.xcore.xrep.r7) v(x1.xcore.xrep.ra1_1) v(x1.xcore.xrep.ra1_2)
+ v(x1.xcore.xrep.ra1_3) v(x1.xcore.xrep.ra1_4) v(x1.xcore.xrep.ra1_5) v(x1.xcore.xrep.ra1_6)
+ v(x1.xcore.xrep.ra1_7) v(x1.xcore.xrep.ra2_1) v(x1.xcore.xrep.ra2_2) v(x1.xcore.xrep.ra2_3)
+ v(x1.xcore.xrep.ra2_4) v(x1.xcore.xrep.ra2_5) v(x1.xcore.xrep.ra2_6) v(x1.xcore.xrep.ra2_7)
+ v(x1.xcore.xrep.ra3_1) v(x1.xcore.xrep.ra3_2) v(x1.xcore.xrep.ra3_3) v(x1.xcore.xrep.ra3_4)
+ v(x1.xcore.xrep.ra3_5) v(x1.xcore.xrep.ra3_6) v(x1.xcore.xrep.ra3_7) v(x1.xcore.xrep.ra4_1)
+ v(x1.xcore.xrep.ra4_2) v(x1.xcore.xrep.ra4_3) v(x1.xcore.xrep.ra4_4) v(x1.xcore.xrep.ra4_5)
+ v(x1.xcore.xrep.ra4_6) v(x1.xcore.xrep.ra4_7) v(x1.xcore.xrep.rb1_1) v(x1.xcore.xrep.rb1_2)
+ v(x1.xcore.xrep.rb1_3) v(x1.xcore.xrep.rb1_4) v(x1.xcore.xrep.rb1_5) v(x1.xcore.xrep.rb1_6)
+ v(x1.xcore.xrep.rb1_7) v(x1.xcore.xrep.rb2_1) v(x1.xcore.xrep.rb2_2) v(x1.xcore.xrep.rb2_3)
+ v(x1.xcore.xrep.rb2_4) v(x1.xcore.xrep.rb2_5) v(x1.xcore.xrep.rb2_6) v(x1.xcore.xrep.rb2_7)
+ v(x1.xcore.xrep.rb3_1) v(x1.xcore.xrep.rb3_2) v(x1.xcore.xrep.rb3_3) v(x1.xcore.xrep.rb3_4)
+ v(x1.xcore.xrep.rb3_5) v(x1.xcore.xrep.rb3_6) v(x1.xcore.xrep.rb3_7) v(x1.xcore.xrep.rb4_1)
+ v(x1.xcore.xrep.rb4_2) v(x1.xcore.xrep.rb4_3) v(x1.xcore.xrep.rb4_4) v(x1.xcore.xrep.rb4_5)
+ v(x1.xcore.xrep.rb4_6) v(x1.xcore.xrep.rb4_7) v(x1.xcore.xrep.sa) v(x1.xcore.xrep.sar)
+ v(x1.xcore.xrep.tail) v(x1.xcore.xrf.g1) v(x1.xcore.xrf.g2) v(x1.xcore.xrf.g3)
+ v(x1.xcore.xrf.g4) v(x1.xcore.xrf.gi) v(x1.xcore.xrf.n1) v(x1.xcore.xrf.n2)
+ v(x1.xcore.xrf.n3) v(x1.xcore.xrf.n4) v(x1.xcore.xrf.n5) v(x1.xcore.xrf.n6)
+ v(x1.xcore.xrf.n7) v(x1.xo) v(x1.xsf.ovg) v(x1.xsf.ovq) v(x1.xsf.pdr) v(x1.xsf.sd)
+ v(x1.xsf.xcl)
* end save list
.control
* The largest step is 5 ns. With 20 ns the solver met the burst's first edge from a long
* step and stopped with a timestep too small at node in, at ff_hot or ff_cold depending on
* a few fF of wiring in the loop follower.
tran 5n 50u 0 5n
set filetype=ascii
write stress.raw
let npts = length(time)
echo "stress_points = $&npts"
.endc
.end
