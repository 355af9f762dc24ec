model line: feedback line with in and fb held at the input's level
* ------------------------------------------------------------------------------------------
* line.sp: feedback line admittances and triode law
* ------------------------------------------------------------------------------------------
.include blocks.inc
.include op.inc

* --- blocks as in the channel, in, fb and vctrl held ---------------------------------------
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
Vfb   fb   0    dc {in_v}    ac 0
Vctl  vctrl 0   dc {vctrl_v}
.option reltol=1e-4

.control
* in driven, fb held
op
set filetype = ascii
ac dec 20 100k 200meg
write line_in.raw

* fb driven, in held: the gate node is read from the raw file by name
alter @vin[acmag] = 0
alter @vfb[acmag] = 1
ac dec 20 100k 200meg
write line_fb.raw

* triode law: fb swept about in, three control levels
let lo = in_v - 0.2
let hi = in_v + 0.2
let clo = vctrl_v - 0.02
let chi = vctrl_v + 0.02
dc vfb $&lo $&hi 0.01 vctl $&clo $&chi 0.02
wrdata line_dc.dat i(vin)
.endc
.end
