model open: loop opened at in, the blocks as in the channel
* ------------------------------------------------------------------------------------------
* open.sp: open-loop gain, buffer gain and input voltage noise
* ------------------------------------------------------------------------------------------
.include blocks.inc
.include op.inc

* --- blocks as in the channel, in held at its own level ------------------------------------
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
Vin   in   0    dc {in_v}    ac 1
.option reltol=1e-4
.nodeset v(vctrl)={vctrl_v} v(fb)={fb_v} v(xo)={xo_v}

.control
op
echo "open_fb_v = $&v(fb)"
ac dec 20 100k 500meg
wrdata open_ac.dat v(fb) v(out)

* input voltage noise, and its parts at 15 MHz
noise v(out) vin lin 101 10meg 20meg
setplot noise1
wrdata open_noise.dat inoise_spectrum
noise v(out) vin lin 1 15meg 15meg 1
print all > open_parts.txt
.endc
.end
