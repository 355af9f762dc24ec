linearity: 15 MHz tone at the element, amplitude stepped; fundamental by Fourier (post script)
* ------------------------------------------------------------------------------------------
* linearity.sp: 1 dB point and THD in nine steps
* ------------------------------------------------------------------------------------------
* Each step runs 20 periods from the operating point, and the post script analyses the
* last 10. The first 1 dB move counts in either direction, because the triode device can
* expand before it clips.
.include circuits/tia_channel.spice
.param amp=20n

* --- supply -------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}

* --- element ------------------------------------------------------------------------------
Vel   el    0     0
Iel   el    in    dc 0 sin(0 {amp/2} 15meg 0)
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
.option reltol=1e-4 method=gear
.save v(out)
.control
* steps in nA pp, and their largest time step in ns
* The 200 nA step, read for THD, runs in 0.5 ns steps: at 1 ns its harmonics move by
* 0.2 dB. The gain steps run at 1 ns, where the gain reads 0.15 % low at every amplitude.
compose av values 20 200 400 600 800 1000 1300 1700 2200
compose steps values 1 0.5 1 1 1 1 1 1 1
echo "# index amplitude_pp_nA" > lin_amps.txt
foreach k 0 1 2 3 4 5 6 7 8
  let ampv = const.av[$k]*1e-9
  let apn = const.av[$k]
  let stepmax = const.steps[$k]*1e-9
  alterparam amp = $&ampv
  reset
  tran 0.5n 1.3334u 0 $&stepmax
  wrdata lin_{$k}.dat v(out)
  echo "$k $&apn" >> lin_amps.txt
  destroy all
end
.endc
.end
