<!-- ---------------------------------------------------------------------------------------
datasheet_template.md: datasheet text, filled in by doc/datasheet.py
---------------------------------------------------------------------------------------- -->
# jolrange_tia datasheet

{{generated}}

{{deviations}}

## 1. Design

jolrange_tia is one receive channel of a forward-looking intravascular ultrasound ring on IHP
SG13G2. It is placed under one 70 um x 140 um CMUT element and turns the membrane current into a
voltage at 1 Mohm over the 10 to 20 MHz imaging band. The channel is a shunt-feedback
transimpedance amplifier whose transimpedance is untrimmed over process, a 3.0 to 3.6 V supply
and 0 to 70 C. It is powered down from 1.2 V logic, and it draws {{supply_active}}.

The feedback resistance is a long-channel triode sg13_hv NMOS, eight series units of
0.3 um x 5 um at an overdrive of about 0.8 V. The long channel keeps the resistance at 1 Mohm
while the overdrive, and with it the linear swing, is large. The gate takes its DC from vctrl
through 300 kohm of rhigh. Above about 0.5 MHz it follows 0.54 of the fb swing through a
cap_cmim divider, whose two sides are built from one 5.3 um unit so that the ratio tracks. The
bootstrap flattens the feedback impedance against the line's distributed gate capacitance of
about 55 fF and halves the quadratic term of the triode law.

A replica loop holds vctrl. Four chains of the feedback unit run from the OTA's sensed node to a
copy of the input's V_GS and four more from that copy to a sink, all with their gates at vctrl.
They carry equal currents at +0.1 V and -0.1 V about the copy, so the quadratic terms of the
triode law cancel in their sum. A reference string of rhigh and rppd carries twice that current.
A five-transistor OTA equalises the two sensed nodes, which makes the feedback resistance four
times the string's resistance. Both sensed nodes are lifted about 1.2 V by matched hv PMOS
followers into the range of the OTA's hv NMOS pair. The OTA drives vctrl onto its filter
capacitor, which sets the dominant pole and filters the OTA's and the reference's noise.

The blocks are listed in the following table. tia_cs, tia_rf and tia_replica are drawn as one
cell, tia_core, and are simulated from its extraction with capacitance. The other blocks are
simulated from their schematics with estimated wire loads.

| block | circuit | function |
|---|---|---|
| tia_cs | sg13_lv NMOS input (100 um / 0.13 um, 2.0 mA) under an hv NMOS cascode, hv PMOS cascode load, 39 kohm rppd load resistor, 0.6 pF at xo | core stage, open-loop gain about 280 with a set pole |
| tia_rf | 8 x sg13_hv NMOS 0.3 um / 5 um in series, cap_cmim gate divider, 300 kohm rhigh gate feed | feedback resistance, 1 Mohm |
| tia_replica | 8 replica chains of the feedback unit, rhigh + rppd reference string, hv PMOS level-shift followers, 5T OTA, vctrl filter in hv gate oxide with MIM over it | sets vctrl |
| tia_sf | hv NMOS source follower, 0.3 mA | closes the shunt loop from xo to fb |
| tia_buf | hv PMOS source follower in its own well, 0.8 mA from a cascoded source | drives out into 2 pF |
| tia_bias | cascoded mirrors from iref, vbp and vbn filtered by about 500 kohm and 1.9 pF, wake bypass, always-on diode stack for vmid and vhold | bias lines and power-down |

The input device is a thin-oxide sg13_lv NMOS because it gives more gm per capacitance than an
hv device, and its hv cascode keeps its drain near its V_GS. The load resistor sets the
open-loop gain and the capacitor at xo places the open-loop pole, because the input capacitance
is about 1 pF. The lines vbp and vbn are filtered with corners near 0.1 and 0.15 MHz to keep
their noise off the input, while the cascode lines vbpc and vbnc have light filters only.

## 2. Ports

The channel tia_channel has the ports listed in the following table. The DC levels are the ac
bench's operating points at the five sign-off corners.

{{ports_table}}

## 3. Operating conditions

The channel is specified for a supply of 3.0 to 3.6 V and 0 to 70 C. Every testbench models
the element as a current source with 150 fF in parallel and adds 350 fF of pad and routing at
in. out is loaded with 2 pF, iref is fed 20 uA from a source of 10 Mohm and 1 pF, and pd is
driven through 1 kohm with 2 ns edges. Noise is referred to the input and excludes the source.

The corners are listed in the following table. Slow transistors go with high passives (wcs)
and fast ones with low passives (bcs). A corner that only one configuration adds is named with
that configuration in the last column.

{{corners_table}}

## 4. Results

The rows of the sign-off run of {{run}} are listed in the following table. The worst value is
taken over the corners, and also over the mismatch samples for the rows that have them. The
margin is the distance to the nearer limit in the row's unit and is negative when the limit is
missed. A stretch row is printed and gates nothing. The source names the netlist and the run.

{{results_table}}

The ac bench at each corner without mismatch gives the operating points and figures in the
following table.

{{ac_table}}

Figure 1 shows |Zt| against frequency at the five corners. The solid curves are the
transistors' ({{netlist}}) from the ac bench of {{zt_run}}, and the dashed curves are the
model's from {{model_run}}. The shaded band is 10 to 20 MHz and the dotted lines are the
transimpedance limits.

![Figure 1: |Zt| against frequency](zt_corners.png)

## 5. Model against transistors

The model takes gm, input capacitance, feedback resistance and open-loop gain from block
simulations at the same corner and predicts transimpedance, noise, compression and dynamic
range. Its figures are listed beside the transistors' in the following table, as
model / transistors. The transistors' transimpedance is the ac bench's, their noise is the
channel's .noise run by the model bench, and their compression is the linearity bench's. Their
dynamic range is computed from that compression and noise as the model's is, the rms of a sine
at compression over the noise integrated from 10 to 20 MHz. The noise error is the model bench's
figure for the model_agreement row.

{{model_table}}

The model is written as its equations in model/tia_model.py, and model/bench.py measures its
parameters with short block benches on the same netlists as the rows. The feedback line is a
uniform RC line of resistance R with capacitance C_G to its gate and C_B to the bulk. Its gate
node holds the divider (ratio alpha, total C_div) and the feed resistor r_gate, and the line's
two-port Y11 and Y12 follow from the exact line equations with that node solved. The core stage
with the loop follower is A(s) = -A0 (1 + s/w_z) / ((1 + s/w_1)(1 + s/w_2)), fitted to the open
loop, and the buffer is one pole. The transimpedance is Zt = B / (Y12 + Y_in / A), where Y_in
holds every admittance at in with fb held. The input noise is 4kT Re(Y11) of the line plus
|Y_in|^2 times the open loop's input voltage noise, written as 4kT Gamma / gm.

Compression combines the exact bootstrapped triode law, i R = u - ((n - 2 alpha) / (2 V_ov)) u^2,
with the open loop's describing function at 15 MHz, and the loop's balance is solved for fb's
amplitude at each current. The model's 1 dB point reads 13 to 21 % above the transistors' at tt
and the fast corners, because the closed loop feeds fb's harmonics back to in and the
describing function leaves them out. At the slow corners (3.0 V), whose open loop compresses
at a smaller fb swing, the two agree within 1 %. The model's THD adds the law's harmonics to
the open loop's, each cut by the loop at its own frequency. The law is the static one, and it
leaves out the line's own distortion at 15 MHz, where the gate's quadrature current is as large
as the signal and the bootstrap no longer cancels the quadratic term along the channel. Driven
alone at 15 MHz the line gives about -34 dBc of HD2 at ss_cold against the static law's
-43.8 dBc, and that sets the transistors' THD at the slow corners.

Figure 2 shows the input-referred noise density at {{noise_corner}}, the corner with the highest
noise average, from {{model_run}}. The transistors' curve is the channel's .noise
({{netlist}}), and the model's contributors add in power to its total. The dotted line is the
noise limit.

![Figure 2: input-referred noise density](noise_density.png)

Figure 3 shows the gain change against the element current at 15 MHz. The points are the
linearity bench's records in the sign-off run of {{run}} ({{netlist}}), and the dashed curves
are the model's from {{model_run}}. The compression figure is the first 1 dB move of the gain in
either direction, because the triode device can expand before it clips.

![Figure 3: gain change against input amplitude](compression.png)

## 6. The reference resistor

The transimpedance follows the reference string through the replica loop, so the string decides
whether the transimpedance window can be met untrimmed. The kit's rhigh is 1020, 1360 and
1700 ohm/sq at bcs, typical and wcs with -2300 ppm/K, and rppd is 234, 260 and 286 ohm/sq with
+170 ppm/K. Over the five corners, with bcs at the fast corners and wcs at the slow ones and
both at 0 and 70 C, a reference of rhigh alone spans 0.68 to 1.33 of its nominal value. That is
1.96:1 against the 1.73:1 of the 0.75 to 1.3 Mohm window, so rhigh alone cannot meet the window
without a trim.

The reference is therefore a string of one rhigh segment and rppd of about 13.5 times its
resistance, whose first-order temperature coefficients cancel. It spans about 1.25:1 over the
corners by the kit's figures and leaves about +-16 % of the window for mismatch, the replica's
systematic error and the ratio of Zt at 15 MHz to the feedback resistance at DC.

The reference bench measures the string and its rhigh segment at 0 and 70 C at each corner of
the schematic configuration. Its figures are listed in the following table. The temperature of
a corner does not apply, because the bench sets its own. Over these corners and both
temperatures the string spans {{reference_span}}. The row reference_tc requires the string's
coefficient to be {{reference_tc_limit}}, and the row reference_tc_applied requires the rhigh
segment's to be {{reference_tc_applied_limit}}, which shows that ngspice applies the kit's
coefficient at all.

{{reference_table}}

## 7. Power-down and wake

When pd is high, every mirror is turned off from its NMOS side, so no PMOS gate has to be
pulled to vss and no path from vdd to vss conducts. The pd line drives NMOS gates only. in is
pulled toward vhold, near its active level, by an hv switch on pd, which at vlogic = 1.08 V
conducts only nanoamperes. xo is clamped a V_T above vss to keep the loop follower off and fb
at the level of in, and a clamp at the follower sinks the load's decaying current when pd
rises, which keeps xo below 3.3 V. The replica OTA is off, and a hold current through three
diodes holds vctrl within about 0.5 V of its working level and well below vdd; a
start-up device on pd makes this the hold's only state, whether the power-down follows the
supply ramp or an active spell. The feedback device therefore conducts in power-down, so fb
and in share one level, which the divider lifts while vctrl comes up and the switch then
lowers over about a millisecond at ss. After the supply ramp the hold takes vctrl to its level
in about 30 us at tt, 50 us at ss_cold and 200 us at ff_hot, so after the wake bench's 20 us
of power-down vctrl is still on its way at ff_hot. The nodes under the replica's PMOS sources
are tied to a low level, so no hv PMOS sees the full supply.

When pd falls, a one-shot bypasses the filter resistors of vbp and vbn and doubles the vbpc leg
for a short time, so the bias lines do not wait for their filters, and the replica loop returns
vctrl to its working level.

The supply current powered down, the held levels and the wake times are listed in the following
table. The wake time runs from pd falling to the 15 MHz gain staying within 1 dB of its final
value. It is measured after a settled power-down (wake) and after an active spell followed by
40 us of power-down (wake after active). The rows require the current powered down to be
{{powerdown_limit}}, the wake time to be {{wake_limit}} and the wake time after an active
spell to be {{wake_after_active_limit}}. The held levels are the wake bench's, 0.1 us before the
release.

{{powerdown_table}}

Figure 4 shows the wake bench's record at {{wake_corner}}, the slowest corner, from the sign-off
run of {{run}} ({{netlist}}), with pd above and out below. The release is dotted and the end of the wake time is dashed. The element carries
200 nA pp at 15 MHz from 1 us before the release.

![Figure 4: wake after power-down](wake.png)

## 8. Supply rejection, overload and the electrode

These figures go beyond the specification. A ring of channels shares one catheter supply, a
transmit burst reaches every receive input, and the element's own capacitance may come on top
of the pad's. The project's own rows hold them in signoff/tia.toml.

Supply rejection is |out/vdd| over |Zt|, both from one ac deck with a source in series with vdd,
so it is the ripple referred to the input in nA per volt. The core's load resistor returns to
vss through a switch that opens in power-down, and the PMOS gate lines of the core and of the
buffer are decoupled to vdd, each buffer line separate from the core's. What remains is the
load's current following the small lag of vbp and vbpc behind a vdd ripple, which the drawn
core's wiring sets. The row asks for at most 100 nA/V and is not met (section 11).

The burst is three periods of 20 uA pp at 15 MHz on a 100 nA pp tone. A clamp in the loop
follower keeps xo from running to vdd while the loop is saturated and pulls fb down with it, so
the gates on xo and the feedback line's gate stay within the 3.3 V rating (section 10.2), and
the stress bench carries the same burst.
The recovery time runs from the burst's end to the last 15 MHz period outside 1 dB of the tone
before the burst.

Flatness is the highest over the lowest |Zt| from 10 to 20 MHz. The electrode columns repeat the
ac and noise benches with 200 fF more at in.

The figures at each corner of the sign-off run of {{run}} ({{netlist}}) are listed in the
following table.

{{margins_table}}

## 9. The drawn core

tia_core holds the core stage, the feedback line with its divider and the replica loop with its
OTA, reference string and vctrl filter. It is drawn by one gdstk script from the kit's device
PCells. The replica chains use the feedback unit in the feedback line's orientation, interleaved
with dummies at the row ends. The OTA pair, its load and the level-shift followers are placed in
common-centroid groups, and the vctrl filter's MIM sits over its hv MOS capacitors.

The core's figures are listed against its budget in the following table. The rest of the
element's area is left for the bias block, the loop follower and the buffer.

{{core_table}}

The core's checks in its own configuration, whose verdict is {{core_verdict}}, are listed in
the following table.

{{core_checks}}

![tia_core layout](tia_core.png)

## 10. Block notes

Every sg13_hv device is rated for 3.3 V between any two of its terminals, and several of the
devices below are there only to keep that rating at vdd = 3.6 V.

### 10.1 Bias block

An always-on stack sets two levels. vmid, at about 0.44 vdd, biases every cascode gate. vhold,
near the input device's V_GS, is the level at which in is held in power-down, and it gates the
keeper sinks. The stack is three long hv PMOS diodes (XQ1 to XQ3) over two long lv NMOS diodes
(XQ4, XQ5), and it carries 10 nA at ss_cold to 130 nA at ff_hot. Each PMOS sits in its own
n-well with its bulk at its source, which makes the three drops equal and free of body effect.
vhold is the gate of the upper lv diode and stays within 0.50 to 0.56 V over the corners,
because the changes of the lv threshold and of the stack current compensate. vmid is a
high-impedance node at these currents. A capacitive divider in the stack's ratio (XCMt, XCMb)
makes it follow the supply ramp at once and holds it against the gate kicks of the cascodes at
wake.

iref enters the unit diode XN0 at the N_u density, 20 uA at a V_GS of about 1.04 V, and every
NMOS leg mirrors it in units of N_u. The NMOS cascodes (XN0c, XN1c, XN2c, XN3c) are 0.6 um long
and run at 2.5 uA/um, near weak inversion, where V_GS is close to V_T. The V_DS of the diodes
and legs, vmid less the V_GS of the cascode, then stays within 0.5 to 0.75 V over the corners.
The diode itself is cascoded at vmid so that its V_DS of about 0.5 V matches those of its legs
and of their users (0.4 to 0.6 V), because an hv NMOS of L = 1 um loses 3.7 % of its current
between a V_DS equal to its V_GS and 0.6 V.

The four lines are made as listed in the following table.

| line | leg | diode | remark |
|---|---|---|---|
| vbp | 100 uA, XN1 (5 N_u) under XN1c | XP1, 5 P_u at 5 uA/um | low line noise ahead of the filter and a fast wake |
| vbpc | 60 uA, XN3 under XN3c, and 60 uA more from XN3b through XN3x while the one-shot runs | XP3, 3 um at 20 uA/um | V_SG about 1.9 V (tt) |
| vbn | 60 uA from XP2 (3 P_u) on vbp_r under the vmid cascode XP2c | XN2 (3 N_u) under XN2c | diode at the same density and V_DS as the others |
| vbnc | 100 uA from XP4 under XP4c | XN4 (hv) over XN5 (lv), a copy of the input stack of the core at its density | the leg current makes vbnc lead the core load at the pd release |

Both filter resistors of vbp and vbn are rhigh of 0.5 um x 40 um, about 110 kohm, with corners
near 0.3 and 0.7 MHz, which leave their mirrors' noise far below the band's. The vbp capacitor
XCF1 (MIM) is returned to vdd, the reference of the PMOS sources that use the line, and the
gates of the users add about 1.3 pF to it. The vbn capacitor XCF2 is an lv NMOS gate of 2 pF
returned to vss, within the lv rating because vbn stays under 1.13 V, and it carries the gates
of 60 N_u. vbpc has a light filter (XRF3, XCF3) of about 10 kohm and 0.15 pF, loaded by 100
cascode gates of 1.3 pF in all, with a corner near 10 MHz. It needs no wake bypass, but its
leg doubles while the one-shot runs, so that vbpc falls with vbnc at the pd release. The loop
saturates low there while in is still above its working level, and the load's cascode then
keeps its drain-source within the rating only if vbpc is near its level. XDPB on vbp, XDP on
vbpc and XDN on vbnc each add about 3.3 pF of hv gate oxide, and XDB1 and XDB2 1.65 pF of MIM
each to the buffer's lines. XDPB and XDN are drawn as
2.5 um fingers, because the channel resistance of 10 um fingers made them noise sources at
15 MHz. Every capacitor of the bias block, loop follower and buffer, with its largest
voltage, area and the row that needs it, is listed in doc/capacitors.md with the floor plan
estimate of the strip beside tia_core.

In power-down the mirrors stop from their NMOS side. XN1c then keeps the V_DS of XN1 below about
1 V while its own drain is near vdd. The keeper XN1k, a subthreshold sink with its gate at
vhold, holds XP1 at V_SG >= 0.3 V, which keeps the NMOS drain on vbp_r within the rating. It
carries 1 nA at ss_cold to 35 nA at ff_hot and is 1e-4 of the leg when active. The vbn source
cascode XP2c sits in its own n-well with its bulk at its source, because its drain falls to vss
in power-down and a well at vdd would put 3.6 V across the drain junction.

When pd falls, a one-shot bypasses the filter resistors of vbp and vbn. Node t ramps up once
vbp_r is up, and its inverse x stays high until t turns XNX on. While x is high, XNS2 shorts the
vbn resistor, a sink pulls bpn down, which turns XPS1 on across the vbp resistor, and XN3x
doubles the vbpc leg. The devices of the one-shot, of the bypass gate bpn and of the vbpc boost
are listed in the following table.

| devices | function |
|---|---|
| XPT, XPTc, XCT | t ramps on XCT from a PMOS source of about 1.5 uA |
| XNpdT | holds t at vss in power-down |
| XKT1, XKT2 | two NMOS diodes clamp t near 1.5 V, so that no gate exceeds its rating |
| XPX, XPXc, XNX | x is pulled up by a PMOS source of about 5 uA and down by XNX (gate t) |
| XKX1 to XKX3 | three NMOS diodes of 4 um / 1 um, at low density, clamp x at 2.6 to 2.9 V |
| XPB, XNBk | a small PMOS diode pulls bpn up to vdd - 0.55 to 0.6 V, and the keeper sink XNBk (gate at vhold) sets its current. The NMOS drain on bpn therefore never sees vdd. |
| XNBc, XNB1, XNB2 | a 40 uA sink pulls bpn down while x is high |
| XN3x, XN3b | 60 uA more in the vbpc leg while x is high; vbpc dips up to 0.3 V under its level and is back within 20 mV 0.4 us after x falls |
| XPK1 to XPK3 | three PMOS diodes from vdd hold bpn at vdd - 2.3 to 2.6 V, which keeps the gate-bulk voltage of the bypass switch XPS1 within its rating |

### 10.2 Loop follower

XMS follows xo onto fb with its current from XMK on vbn. Its gm of about 2 mS puts the
follower's pole near 1 GHz with the 0.3 pF on fb. fb falls to vss when the loop saturates at
wake and to about 0.1 V at compression. The diode XMSP therefore holds the drain of XMS a PMOS
V_T below vdd, which keeps its drain-source voltage within the rating. The PMOS bleed XMSB, with
its gate at vbp, feeds fb from that drain node. When XMS is off it shares vdd - vbp with XMSP,
and it is off in power-down.

At pd entry the clamp XCLX over XCLS sinks the decaying current of the core load and keeps xo
within the rating. XCLS takes its gate from pd through XRPD (20 kohm), so that the step on xo
does not kick the pd line seen by the lv hold in the core.

In a transmit burst the input device turns off and the load drives xo toward vdd. The overload
clamp senses xo through the diode XOVD and the comparator XOVP, whose gate is vbn, so it acts
above vbn + V_GS + V_SG. Its output ovg turns on XOVN, which sinks the load, and XOVF, which
pulls fb down under xo. At 3.0 V the knee sits near the rail, and without XOVF fb followed xo to
1.45 V, where the gate divider lifted the feedback line's gate past 3.3 V at the corner where
vctrl is highest. The 150 fF capacitor XOVC kicks ovg from fb's edge, because xo rises faster
than the sense path turns XOVN and XOVF on. XOVK holds ovg at vss below the knee, and XOVS holds
it there in power-down.

### 10.3 Replica loop

The OTA tail XNT is 1.5 units of vbn and carries 30 uA. With the vctrl filter this places the
unity-gain frequency of the loop near 1 MHz, and it keeps the V_DSAT of the load low enough for
the vctrl level needed at ss, low passives, 70 C and 3.0 V (the x_ss_hot_low corner). The
level-shift sources XPSA and XPSR are 4 um x 4 um each, because at 1 um2 their mismatch alone
would give 3.4 % of Zt.

In power-down the nodes under the PMOS sources are tied to kb, which sits two diodes (XKI, XKI2)
above vss while XKS is on, about 2 V_T. With one diode the tie sat at 0.35 V at ff and left the
PMOS sources at the rating.

### 10.4 Feedback line

The gate divider is ten units from fb to gi (XCBS1 to XCBS10) and eight from gi to the body b
(XCBG1 to XCBG8), all built from the one cap_cmim unit of section 1. Its ratio is the one that
gives the flattest |Z_F| above the corner of the divider. Eight units rather than one long
device resolve the distributed gate of the line in simulation. The gate feed is five rhigh
segments of 0.5 um x 22 um in series (XRG1 to XRG5).

## 11. What is not met

{{pending_table}}

## 12. Sources

The datasheet was generated from the folders listed in the following table. The written time
is that of the folder's values or outputs.

{{sources_table}}

{{inputs}}
