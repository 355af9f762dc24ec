* tia_buf: output buffer: PMOS source follower from fb into the 2 pF load on out.
* out = fb + V_SG, about 1.8 V at tt (window 0.6 to 2.0 V); own n-well tied to its source, so
* no body effect and a gain near 1.
* Ports: fb, out, vbp (filtered gate line of the PMOS sources, unit 4u/1u at 20 uA), vbpc
*        (PMOS cascode gate line), vdd, vss.
.subckt tia_buf fb out vbp vbpc vdd vss
* current source: 40 units of 4u/1u from vbp: 0.8 mA
XMB1 sb vbp vdd vdd sg13_hv_pmos w=160u l=1u ng=16
* cascode: keeps out's swing off the vbp line (without it the source's C_gd fed out back into
* vbp, and through the core's load into xo: the core's gain fell from 5 MHz, docs/failures.md);
* its own n-well at its source, so its drain-to-well stays inside the rating when out is low
XMB1C out vbpc sb sb sg13_hv_pmos w=160u l=1u ng=16
* follower: 0.8 mA in 40 um, 20 uA/um at L = 0.4 um: gm/ID about 3 (table, sg13_hv_pmos
* L = 0.4 um: 6.2 uA/um at 5), gm about 2.4 mS: with 2 pF a pole near 190 MHz
XMB2 vss fb out out sg13_hv_pmos w=50u l=0.5u ng=5
Cw_out out vss 10f $ wire load (est.)
.ends tia_buf
