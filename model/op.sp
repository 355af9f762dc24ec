model op: operating point of the channel for the block benches
* ------------------------------------------------------------------------------------------
* op.sp: channel operating point for the model's block benches
* ------------------------------------------------------------------------------------------
.include blocks.inc

* --- bench element ------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Vel   el   0    0
Iel   el   in   dc 0
Cel   in   el   150f
Cpad  in   0    350f
Iref  0    iref dc 20u
Rsrc  iref 0    10meg
Csrc  iref 0    1p
Vpd   pds  0    0
Rpd   pds  pd   1k
X1    in   out  iref pd vdd 0 tia_channel
Cload out  0    2p
.option reltol=1e-4
.nodeset v(x1.vctrl)=2.2 v(in)=0.55 v(x1.fb)=0.55

.control
op
echo "in_v = $&v(in)"
echo "fb_v = $&v(x1.fb)"
echo "xo_v = $&v(x1.xo)"
echo "vctrl_v = $&v(x1.vctrl)"
echo "out_v = $&v(out)"
.endc
.end
