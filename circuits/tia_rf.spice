* tia_rf: the feedback resistance of the shunt-feedback TIA, about 1 Mohm at V_DS = 0.
* A long-channel triode sg13_hv NMOS, drawn as 8 series instances of the kit's longest
* well-modelled unit (L = 5 um; the model holds L <= 10 um, and 8 lumps show the distributed
* gate far better than 4), minimum width, one gate line, body at vss.
* Distributed gate (design review R1): at W = 0.3 um the line's gate capacitance is
* C_G = W L Cox = 0.3 x 40 x 4.6 fF/um2, about 55 fF, more than the plan's 12 to 25 fF (the kit's
* minimum width is 0.3 um). With the gate at AC ground, w RF C_G is about 5 at 15 MHz: the
* line's transadmittance falls and lags, and a bridge capacitor of C_G/6 across it over-corrects
* into a resonance (docs/failures.md). Instead the gate is driven at a fraction alpha of the fb
* swing by a capacitive divider (Cbs from fb, Cbg to vss): alpha = 1/3 cancels the line's
* first-order term; alpha about 0.54 keeps |Z_F| flattest from 1 to 25 MHz (within +-5 % at
* tt) and gives a small phase lead inside the shunt loop. The same bootstrap cancels much of
* the triode law's quadratic term, I = k (V_ov + alpha u - n u / 2) u, so linearity rises.
* The gate is fed its DC (vctrl from the replica loop) through Rg, which with the divider's
* 1 pF sets a corner near 0.5 MHz: below it the gate is held, above it it follows fb.
*
* Ports: in (TIA input, one end), fb (loop follower output, other end), g (vctrl, DC control),
*        b (body: vss). No DC current flows in: in = fb at DC.
.subckt tia_rf in fb g b
* channel: 8 x (0.3 / 5 um) in series = 0.3 / 40 um; about 1 Mohm at V_ov about 0.8 V (tt)
XMR1 in  gi n1 b sg13_hv_nmos w=0.3u l=5u
XMR2 n1  gi n2 b sg13_hv_nmos w=0.3u l=5u
XMR3 n2  gi n3 b sg13_hv_nmos w=0.3u l=5u
XMR4 n3  gi n4 b sg13_hv_nmos w=0.3u l=5u
XMR5 n4  gi n5 b sg13_hv_nmos w=0.3u l=5u
XMR6 n5  gi n6 b sg13_hv_nmos w=0.3u l=5u
XMR7 n6  gi n7 b sg13_hv_nmos w=0.3u l=5u
XMR8 n7  gi fb b sg13_hv_nmos w=0.3u l=5u
* gate bootstrap divider: alpha = (Cbs + C_G/2) / (Cbs + Cbg + C_G) about 0.54, set by a sweep
* for the flattest |Z_F| with this 8-instance line (16 instances give the same within 1 %);
* cap_cmim ratios track, and C_G is only 5 % of the divider
XCbs fb gi cap_cmim w=18.5u l=18.5u
XCbg gi b  cap_cmim w=17u l=17u
* DC feed of the gate: rhigh, 0.5 um x 110 um = 220 squares, about 300 kohm: corner about 0.5 MHz
XRg g gi b rhigh w=0.5u l=110u
Cw_gi gi b 3f $ wire load (est.)
.ends tia_rf
