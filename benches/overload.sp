overload: three-period 20 uA pp transmit feedthrough on a 100 nA pp 15 MHz tone
* ------------------------------------------------------------------------------------------
* overload.sp: recovery of the tone from a transmit burst
* ------------------------------------------------------------------------------------------
* The channel starts from its operating point, so the loops hold their levels from the
* first step and the tone is steady after one period. The reference periods run from 0.2
* to 1.2 us.
.include circuits/tia_channel.spice
.param tburst=1.2u nburst=3

* --- supply -------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}

* --- element ------------------------------------------------------------------------------
Vel   el    0     0
Iel   el    in    dc 0 sin(0 50n 15meg 0)
Cel   in    el    150f
Cpad  in    0     350f

* --- burst --------------------------------------------------------------------------------
* The second source is the negative of the first from the burst's end, so the two cancel
* exactly after nburst periods.
Ibst1 el    in    dc 0 sin(0 10u 15meg {tburst})
Ibst2 el    in    dc 0 sin(0 -10u 15meg {tburst+nburst/15meg})
* marker, high while the burst is on
Vbst  burst 0     PWL(0 0 {tburst} 0 {tburst+10p} 1 {tburst+nburst/15meg} 1
+                     {tburst+nburst/15meg+10p} 0)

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
.option reltol=1e-4 method=gear
* Starting guess only, as in the small-signal benches.
.nodeset v(x1.vctrl)=2.2 v(in)=0.55 v(x1.fb)=0.55
.save v(out) v(burst) v(x1.fb) v(x1.xo) v(in)
.control
* 2.3 us after the burst, so that a slow tail of the replica loop would show
tran 0.5n 3.7u 0 0.5n
wrdata overload.dat v(out) v(burst) v(x1.fb) v(x1.xo) v(in)
.endc
.end
