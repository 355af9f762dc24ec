model gm: input device transconductance with xo held
* ------------------------------------------------------------------------------------------
* gm.sp: core stage transconductance into a held output
* ------------------------------------------------------------------------------------------
.include blocks.inc
.include op.inc

* --- blocks as in the channel, in and xo held ----------------------------------------------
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
Vxo   xo   0    dc {xo_v}
.option reltol=1e-4
.nodeset v(vctrl)={vctrl_v}

.control
op
ac lin 3 1meg 3meg
wrdata gm.dat i(vxo)
.endc
.end
