* tia_channel: one receive channel: shunt-feedback TIA with a long-channel triode sg13_hv NMOS
* feedback resistance held by a replica loop, and an output buffer.
* Ports: in (element bottom electrode), out (buffer output, 2 pF load), iref (20 uA into the
*        pin), pd (1.2 V logic, high = powered down), vdd (3.0 to 3.6 V), vss.
* Leaves (one a file): tia_bias, tia_cs, tia_sf, tia_rf, tia_replica, tia_buf. The benches
* .include this file; the leaves are supplied by the simulator set-up (signoff) or by
* .include of their files.
.subckt tia_channel in out iref pd vdd vss
XBIAS iref pd vbp vbpc vbn vbnc vhold vdd vss tia_bias
XCS   in xo vbp vbpc vbnc vhold pd vdd vss tia_cs
XSF   xo fb vbn vdd vss tia_sf
XRF   in fb vctrl vss tia_rf
* the OTA output vo is vctrl itself here; the replica-loop bench breaks it between the two
XREP  vctrl vctrl vbp vbn pd vdd vss tia_replica
XBUF  fb out vbp vbpc vdd vss tia_buf
.ends tia_channel
