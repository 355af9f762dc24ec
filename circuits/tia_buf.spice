* ------------------------------------------------------------------------------------------
* tia_buf.spice: PMOS source-follower output buffer
* ------------------------------------------------------------------------------------------
.subckt tia_buf fb out vbp vbpc vdd vss

* --- current source -----------------------------------------------------------------------
* 40 units of vbp, 0.8 mA
XMB1  sb   vbp  vdd  vdd  sg13_hv_pmos w=160u l=1u   ng=16
* cascode shields vbp from out
* Its well is tied to its source to stay within the rating when out is low.
XMB1C out  vbpc sb   sb   sg13_hv_pmos w=160u l=1u   ng=16

* --- follower -----------------------------------------------------------------------------
* well at out, no body effect
* gm about 2.4 mS, pole near 190 MHz with 2 pF
XMB2  vss  fb   out  out  sg13_hv_pmos w=50u  l=0.5u ng=5
Cw_out out vss 10f $ wire load (est.)
.ends tia_buf
