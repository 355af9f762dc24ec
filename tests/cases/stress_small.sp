stress_small: a real ngspice 45 record for measure/stress.py (tests/test_stress.py)
* An hv NMOS stack under a resistor to vdd and an lv NMOS whose only non-vss terminal is its
* gate. vdd ramps to 3.6 V in 1 us with the gate line a at 0 (stack off: y rises with vdd, so
* XM1 sees about 3.6 V drain to bulk); a rises to 1.2 V at 2 us (stack on, y falls; XL1 sees
* 1.2 V gate to source and bulk). Windows for the test: ramp 0-1 us, pd 1-2 us, active 2-3 us.
* Made with: ngspice -b stress_small.sp (kit tt corner, 27 C, the project's .spiceinit), in
* a folder holding /work/scratch/.spiceinit; writes stress_small.raw (ASCII).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.subckt cell a y vdd vss
XM1 y a mid vss sg13_hv_nmos w=1u l=1u
XM2 mid a vss vss sg13_hv_nmos w=1u l=1u
XL1 vss a vss vss sg13_lv_nmos w=1u l=0.13u
XR1 vdd y vss rhigh w=0.5u l=10u
.ends cell
Vdd vdd 0 PWL(0 0 1u 3.6)
Va a 0 PWL(0 0 2u 0 2.05u 1.2)
X1 a y vdd 0 cell
.save v(a) v(y) v(vdd) v(x1.mid)
.control
tran 10n 3u 0 20n
set filetype=ascii
write stress_small.raw
.endc
.end
