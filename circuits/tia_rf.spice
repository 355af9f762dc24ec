* ------------------------------------------------------------------------------------------
* tia_rf.spice: long-channel triode feedback resistance with gate bootstrap
* ------------------------------------------------------------------------------------------
.subckt tia_rf in fb g b

* --- triode line --------------------------------------------------------------------------
* 8 x 0.3u/5u, 1 Mohm at V_ov about 0.8 V
* Eight lumps resolve the distributed gate.
XMR1 in   gi   n1   b    sg13_hv_nmos w=0.3u l=5u
XMR2 n1   gi   n2   b    sg13_hv_nmos w=0.3u l=5u
XMR3 n2   gi   n3   b    sg13_hv_nmos w=0.3u l=5u
XMR4 n3   gi   n4   b    sg13_hv_nmos w=0.3u l=5u
XMR5 n4   gi   n5   b    sg13_hv_nmos w=0.3u l=5u
XMR6 n5   gi   n6   b    sg13_hv_nmos w=0.3u l=5u
XMR7 n6   gi   n7   b    sg13_hv_nmos w=0.3u l=5u
XMR8 n7   gi   fb   b    sg13_hv_nmos w=0.3u l=5u

* --- gate bootstrap -----------------------------------------------------------------------
* gate follows 0.54 of fb
* Above 0.5 MHz alpha = 0.54 gives the flattest |Z_F| and halves the triode law's quadratic
* term. Both capacitors are built from one 5.3u x 5.3u unit so that alpha tracks.
XCBS1  fb   gi   cap_cmim w=5.3u l=5.3u
XCBS2  fb   gi   cap_cmim w=5.3u l=5.3u
XCBS3  fb   gi   cap_cmim w=5.3u l=5.3u
XCBS4  fb   gi   cap_cmim w=5.3u l=5.3u
XCBS5  fb   gi   cap_cmim w=5.3u l=5.3u
XCBS6  fb   gi   cap_cmim w=5.3u l=5.3u
XCBS7  fb   gi   cap_cmim w=5.3u l=5.3u
XCBS8  fb   gi   cap_cmim w=5.3u l=5.3u
XCBS9  fb   gi   cap_cmim w=5.3u l=5.3u
XCBS10 fb   gi   cap_cmim w=5.3u l=5.3u
XCBG1  gi   b    cap_cmim w=5.3u l=5.3u
XCBG2  gi   b    cap_cmim w=5.3u l=5.3u
XCBG3  gi   b    cap_cmim w=5.3u l=5.3u
XCBG4  gi   b    cap_cmim w=5.3u l=5.3u
XCBG5  gi   b    cap_cmim w=5.3u l=5.3u
XCBG6  gi   b    cap_cmim w=5.3u l=5.3u
XCBG7  gi   b    cap_cmim w=5.3u l=5.3u
XCBG8  gi   b    cap_cmim w=5.3u l=5.3u
* DC feed from vctrl, 300 kohm
XRG1 g    g1   b    rhigh w=0.5u l=22u
XRG2 g1   g2   b    rhigh w=0.5u l=22u
XRG3 g2   g3   b    rhigh w=0.5u l=22u
XRG4 g3   g4   b    rhigh w=0.5u l=22u
XRG5 g4   gi   b    rhigh w=0.5u l=22u
.ends tia_rf
