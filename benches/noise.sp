noise: input-referred current noise from .noise, power-averaged over 10 to 20 MHz
* ------------------------------------------------------------------------------------------
* noise.sp: input-referred noise and its largest contributors
* ------------------------------------------------------------------------------------------
* The noise is referred to Iel, which is noiseless, so the figures exclude the source.
.include circuits/tia_channel.spice

* --- supply -------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}

* --- element ------------------------------------------------------------------------------
Vel   el    0     0
Iel   el    in    dc 0 ac 1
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
.option reltol=1e-4
* Starting guess only. Without it, one mismatch sample at ff_cold needed the transient
* fallback.
.nodeset v(x1.vctrl)=2.2 v(in)=0.55 v(x1.fb)=0.55
.control
op
* band from 10 to 20 MHz
noise v(out) Iel lin 101 10meg 20meg
setplot noise1
let in2 = inoise_spectrum^2
let inm = mean(in2)
let in_fa = sqrt(inm)*1e15
let in_int = sqrt(inm*10e6)*1e9
echo "in_fa = $&in_fa"
echo "in_int_na = $&in_int"

* contributors at 15 MHz
noise v(out) Iel lin 1 15meg 15meg 1
print all > contrib.txt

* electrode over the channel, 200 fF more at in
alter cpad 550f
* its spectrum is noise4: the one-point run above made noise3 and no summary
noise v(out) Iel lin 101 10meg 20meg
setplot noise4
let in2e = inoise_spectrum^2
let ine_fa = sqrt(mean(in2e))*1e15
echo "in_electrode_fa = $&ine_fa"
.endc
.end
