* tia_sf: loop source follower: closes the shunt loop from the core output xo to fb, the
* feedback device's far end. Shifts xo (about 1.5 V) down to fb = in (about 0.55 V).
* Ports: xo, fb, vbn (filtered gate line of the NMOS sinks, unit 2u/1u at 20 uA), vdd, vss.
.subckt tia_sf xo fb vbn vdd vss
* follower: 0.3 mA in 20 um, 15 uA/um at L = 0.45 um: gm/ID about 6.5 (table, sg13_hv_nmos
* L = 0.45 um: 22.5 uA/um at 5, 4.65 at 10), gm about 2 mS, so its pole with the ~0.3 pF at fb
* (divider, buffer gate, RF end) sits near 1 GHz, far above the loop's
XMS vdd xo fb vss sg13_hv_nmos w=20u l=0.45u ng=2
* sink: 15 units of 2u/1u from vbn (0.3 mA), 10 uA/um at L = 1 um: gm/ID about 3.5, low noise
XMK fb vbn vss vss sg13_hv_nmos w=30u l=1u ng=3
Cw_fb fb vss 5f $ wire load (est.)
.ends tia_sf
