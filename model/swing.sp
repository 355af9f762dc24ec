model swing: open-loop gain at 15 MHz against output amplitude
* ------------------------------------------------------------------------------------------
* swing.sp: open-loop describing function at 15 MHz
* ------------------------------------------------------------------------------------------
.include blocks.inc
.include op.inc
.include swing.inc
.param amp=0.2m offset=0

* --- blocks as in the channel, in driven from its own level ---------------------------------
Vdd   vdd  0    {vdd}
Iref  0    iref dc 20u
Rsrc  iref 0    10meg
Csrc  iref 0    1p
Vpd   pds  0    0
Rpd   pds  pd   1k
XBIAS iref pd   vbp  vbpc vbn  vbnc vhold vbpb vbpcb vdd 0 tia_bias
XCORE in   xo   fb   vctrl vctrl vbp vbpc vbn vbnc vhold pd vdd 0 tia_core
XSF   xo   fb   vbp  vbn  pd   vdd  0    tia_sf
XBUF  fb   out  vbpb vbpcb vdd 0    tia_buf
Cload out  0    2p
Vin   in   0    dc {in_v} sin({in_v + offset} {amp} 15meg)
.option reltol=1e-4 method=gear
.nodeset v(vctrl)={vctrl_v} v(fb)={fb_v} v(xo)={xo_v}
.save v(in) v(fb) v(out)

.control
* fb amplitudes aimed at, in V, through the small-signal gain at 15 MHz
compose av values 0.03 0.15 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.25 1.6
echo "# index amplitude_mv offset_mv fb_shift_mv" > swing_amps.txt

* 8 periods each, the last 4 read. The closed loop holds fb's mean at in's level, so in's DC
* is moved against the mean shift of fb, predicted from the last step as growing with the
* square of the amplitude. The first step's shift is taken as the operating point's own
* offset and held apart from that growth, because a transient operating point can leave in
* a fraction of a mV off, which the open loop turns into a shift of 0.1 V.
set shift = 0
let first = const.av[0]/a15
set previous = "$&first"
set offset = 0
let dc_shift = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let ampv = const.av[$k]/a15
  let apm = ampv*1e3
  let open_shift = $shift + a_dc*$offset
  let offv = (dc_shift + (open_shift - dc_shift)*(ampv/$previous)^2)/a_dc
  alterparam amp = $&ampv
  alterparam offset = $&offv
  reset
  tran 1n 0.5334u 0 1n
  meas tran fb_mean avg v(fb) from=0.2667u to=0.5334u
  let shiftv = fb_mean - fb_v
  let offm = offv*1e3
  let shm = shiftv*1e3
  wrdata swing_{$k}.dat v(in) v(fb) v(out)
  echo "$k $&apm $&offm $&shm" >> swing_amps.txt
  if $k = 0
    let dc_shift = shiftv
  end
  set shift = "$&shiftv"
  set offset = "$&offv"
  set previous = "$&ampv"
  destroy all
end
.endc
.end
