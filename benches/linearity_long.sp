linearity_long: 15 MHz tone at the element, 16 amplitudes of 4 us each
* ------------------------------------------------------------------------------------------
* linearity_long.sp: compression and THD curves against amplitude
* ------------------------------------------------------------------------------------------
* Channel and element as in linearity.sp. Each step starts from the operating point and runs
* 60 periods, so the 20 that are analysed follow 40 periods of settling.
.include circuits/tia_channel.spice
.param amp=20n

* --- element ------------------------------------------------------------------------------
Vel   el    0     0
Iel   el    in    dc 0 sin(0 {amp/2} 15meg 0)
Cel   in    el    150f
Cpad  in    0     350f

* --- supplies and sources -----------------------------------------------------------------
Vdd   vdd   0     {vdd}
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
* steps in nA pp, denser near 200 nA and over 0.8 to 1.4 uA
compose av values 20 80 150 200 250 400 600 800 900 1000 1100 1200 1300 1400 1900 2600
echo "# index amplitude_pp_nA" > lin_amps.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let ampv = const.av[$k]*1e-9
  let apn = const.av[$k]
  alterparam amp = $&ampv
  reset
  tran 0.5n 4u 0 0.5n
  wrdata lin_{$k}.dat v(out)
  echo "$k $&apn" >> lin_amps.txt
  destroy all
end
.endc
.end
