# Design failures and their fixes

Each entry gives what failed, its cause and the fix. The runs named are schematic simulations in
ngspice 45 on the IHP SG13G2 kit (models 0.3.0) unless stated otherwise.

## 1. Feedback device (tia_rf)

1. **A bridge capacitor of C_G/6 across RF made a resonance.** At the kit's minimum width
   (0.3 um) the 40 um triode line has C_G = W L Cox, about 55 fF, not the plan's 12 to 25 fF;
   w RF C_G is about 5 at 15 MHz, beyond the line's first-order region. With the gate at AC
   ground the line alone lagged 55 deg at 15 MHz and |Z_F| rose to 1.35 of its DC value; an
   8 fF bridge over-corrected into a peak of 2.3 Mohm near 20 MHz (4 x 10 um line, ideal
   gate drive, tt). Fix: no bridge; the gate is driven at a fraction alpha of the fb swing by a
   capacitive divider (cap_cmim from fb and to vss) and fed its DC through 300 kohm of rhigh.
2. **The divider ratio taken from a 4-instance line was wrong for the 8-instance one.** alpha
   = 0.42 (flat with 4 x 10 um lumps) left |Z_F| rising 19 % at 15 MHz with 8 x 5 um. Cause:
   the coarse line misplaces the second-order term. Fix: alpha about 0.54 set by a sweep on the
   8-instance line; 16 instances give the same |Z_F| within 1 %, so 8 is converged.

## 2. Core stage (tia_cs) and buffer (tia_buf)

3. **Device widths 10 to 40 times too small.** The first netlists gave `w` per finger with
   `ng` fingers; in this kit `w` is the total width. The input device ran at 240 uA/um with
   V_GS about 1 V. Fix: `w` is the total everywhere (checked against the kit's model file).
4. **The closed loop was overdamped, 12.5 MHz wide.** With RL = 3.4 kohm (the plan's A0 of
   85) the loop gain crossed at 10 MHz. Cause: C_in is about 1 pF, not 0.8: the lv input
   device adds 0.52 pF (its overlap capacitances are larger than its intrinsic Cgg), and the
   source follower's body effect takes 18 % of the forward gain. Fix: input device 100 um
   (0.13 um), RL raised to about 39 kohm (A0 about 280, now set by RL in parallel with the
   cascodes), Cx of 0.6 pF to place the open-loop pole: 28 MHz at tt, peaking 0.6 dB.
5. **The core's gain fell from 2 MHz in the channel but not with ideal biases.** Cause: xo's
   swing reached the NMOS cascode gate line vbnc through the cascode's C_gd; the bias block
   filters vbnc lightly, so the gate followed xo (local negative feedback). Fix: 2 pF of hv
   gate oxide on vbnc and on vbpc inside tia_cs.
6. **The output swing fed back into the PMOS gate line.** The buffer's current source had
   its drain on `out`, so its C_gd coupled out into vbp and, through the core's 95-unit load,
   into xo. Fix: the buffer's source is cascoded from vbpc.

## 3. Bias block (tia_bias)

7. **NMOS mirrors 3.7 % low:** hv NMOS at L = 1 um lose 3.7 % from V_DS 1.04 V to 0.6 V.
   Fix: diodes cascoded with the legs' gate.
8. **N mirror 13 % high at ss_cold:** narrow cascodes left the diode at V_DS 0.33 V. Fix: all
   NMOS cascodes at 2.5 uA/um, near weak inversion.
9. **iref and vbn took 3.5 to 5.4 us to settle after the ramp at ss_cold:** the 10 nA always-on
   stack could not charge its capacitor in a 10 us ramp. Fix: the capacitor split into a
   divider in the stack's ratio, so vmid follows the ramp.
10. **PMOS cascodes saw 3.6 V drain to well in power-down.** Fix: each in its own n-well tied
    to its source.
11. **NMOS drains at vdd in power-down.** Fix: a weak PMOS diode pull-up and subthreshold
    sinks (gate at vhold) keep those nodes under 3.3 V.
12. **The one-shot's high level reached 3.1 V.** Fix: 4u/1u clamp diodes: 2.6 to 2.9 V.

## 4. Replica loop (tia_replica)

13. **A dummy gate as large as a whole chain (48 um2) on the reference node** made a doublet
    near 0.1 to 0.5 MHz and a 1.5 us settling tail: chain B's feedthrough already reaches the
    reference node through node b. Fix: 12 um2.
14. **The power-down clamp's switch stayed off at ss_cold** (its source on the clamp's diode,
    pd = 1.08 V): vctrl parked at 2.99 V. Fix: the switch at the bottom, source at vss.

## 5. Benches and scripts

15. **The reference pin flew to 15.7 V at t = 0.** An ideal 20 uA source into an unpowered
    channel. Fix: the bench's reference ramps with the supply, as a source powered from the
    same rail does.
16. **The linearity bench wrote one file named `lin_`.** ngspice read `$k.dat` as a variable
    name. Fix: `lin_{$k}.dat`.
17. **gm/ID tables gave fT four times too high.** With PSP through OSDI, `[cgg]` is the
    intrinsic gate capacitance without overlaps (lv 10/0.13 um: 3.9 fF against 16.2 fF from
    an AC run). Fix: Cgg = cgg + cgsol + cgdol, checked against an AC run in every table build.

## 6. Power-down, wake and ratings (second round)

18. **Holding vctrl near its active level in power-down cost 1.8 uA (tt) to 8.3 uA (ff_hot).**
    Cause: in power-down RL pulled xo to vdd, the loop follower lifted fb to about 2.8 V, and
    RF (gate held high) conducted from fb into `in` and its hold. The first whole-channel run
    showed it as 9.75 uA powered down at ff_hot (supply row, limit 5 uA). Fix: RL switched off
    from vbpc in power-down and xo clamped one V_T above vss, so the follower is off and fb
    stays at in's held level: 1.14 uA at ff_hot (supply bench, `signoff sim`, schematic). The
    replica block meanwhile holds vctrl at RF's turn-on point (a diode copy of RF's device on
    the input copy), 1.1 to 1.6 V, not near its active level.
19. **The first hold's stack of long pd-gated devices pumped an inner node to 5.8 V** (7.2 V
    in the stress bench at ff_hot) on a 2 ns pd edge: channel charge from floating inner nodes.
    Fix: a short pd switch on top, the long constant-gate devices below.
20. **Opening the input copy in power-down put 3.59 V on an lv device:** vbn falls at once
    while vbp relaxes over about 2 us, so the copy's PMOS source still pushed 20 uA. Fix: an hv
    diode on that node (0.9 V peak).
21. **A 4 times larger OTA tail with the old 20u/2u load** left the load in triode at ss_hot and
    vctrl 40 mV low (RF about +5 %). Fix: 80u/2u load.
22. **The OTA tail sat 60 mV in triode at tt** (saturation bench, first run): the pair's
    common mode, set by the level-shift followers, was too low for the 160 uA tail. A wider
    pair (30u/4u) fixed it but tripled the loop's UGF and cut the phase margin to 44 deg at
    ss_cold. Fix: the followers at a quarter of the W/L (2u/4u), which lifts the common mode by
    about 0.25 V: tail margin 187 mV or more at every corner, PM 74 deg at ss_cold.
23. **The stress record was 97 MB per run** (the kit's MOS models add about 1300 internal
    nodes). Fix: an explicit save list of the channel's nodes, made from the netlists by
    `measure/stress.py --update-deck` and guarded by a test.

## 7. Corners, ratings and the drawn core

The runs in this section are `signoff sim` runs of the schematic, one bench at one corner, with
20 fixed-seed mismatch samples where the transimpedance or bandwidth is named.

24. **The level-shift followers' current sources set most of the transimpedance spread.** With
    XPSA/XPSR at 1u/1u the sigma of Zt at 15 MHz was 3.4 % at tt. Their current mismatch moves
    the followers' V_GS, and each millivolt between the sensed nodes is 1 % of RF at the
    replica's 0.1 V. Fix: sources 4u/4u (1.5 %), followers 4u/8u (1.46 %). A pair twice as
    large moved it to 1.44 % only, so the pair stayed at 10u/4u.
25. **The vctrl filter did not fit the core.** 9.3 pF of MIM took 5,935 um2. Fix: six hv NMOS
    gate capacitors of 10u/10u with a 24u x 24u MIM to vdd stacked over them (about 3.6 pF),
    and the OTA tail cut to 40 uA to keep the loop's UGF near 1 MHz. A first cut at 60 uA gave
    a UGF of 2.3 MHz and 53 deg at ss_cold.
26. **Moving the cascode gate decoupling out of the core brought back entry 5.** Without it the
    ac bench showed 2.2 dB of peaking and 17.3 MHz at tt. Fix: the two 2 pF hv MOS capacitors
    sit in tia_bias on the same vbnc and vbpc nets, which is the same circuit.
27. **At the pd release the replica's node a ran to vdd.** With vctrl still at its held level
    the chains are off, so the 0.4 uA source lifted a, and sa put 3.6 V across the pair and
    the follower at ff_hot. Fix: hv NMOS diodes hold a and ar within a V_T of m.
28. **At pd entry xo flew to vdd.** vbnc is pulled to vss at once, while the load's vbp relaxes
    over microseconds, so 1.9 mA went into xo with the cascode off (3.6 V on the cascode and
    on every gate at xo). Fix: a pd clamp in tia_sf (10u/1u diode on a 40u/0.6u switch) sinks
    the load's current at about 1.4 V, and the vbnc pull-down acts through the 12 kohm filter.
29. **At the pd release vbnc came up 100 ns after the load.** Its 2 pF decoupling was charged
    by the stack's 20 uA, so xo again went to vdd. Fix: the vbnc stack at five times the
    current (100 uA) with the same density.
30. **At the pd release the shunt loop saturated low.** The input hold sits about 30 mV above
    the active input level at ff_hot, and the load's gate settles over 0.2 us after the
    input device is on, so xo fell to 0.15 V and fb to vss, which put 3.6 V across the loop
    follower. Fix: the follower's drain sits a PMOS V_T below vdd (a 60u/0.5u diode), so it
    never sees more than about 3.1 V. The same drop covers fb near 0.1 V at compression.
31. **The first bleed for that diode, an NMOS from vbn, saw 3.56 V drain to gate in
    power-down.** Fix: a PMOS bleed from vbp into fb, off in power-down.
32. **The PMOS sources in the replica saw 3.28 to 3.30 V in power-down at ff_hot.** Their
    drains were tied to kb, one V_T above vss (0.35 V at ff_hot). Fix: a second diode lifts
    kb to two V_T, and b is tied as well, because the sinks conduct at the higher tie level.
33. **The lv input hold saw 1.3205 V gate to bulk at pd entry.** The pd line sits at exactly
    1.32 V at the fast corners and the clamp's switch kicked it by a fraction of a millivolt.
    Fix: the hold is an hv NMOS (0.3u/0.6u). At ss_cold it holds the input at 0.40 V instead of
    0.51 V, and the wake there takes 1.67 us instead of 1.6 us.
34. **Bandwidth with mismatch was 18.4 MHz at ss_hot.** |Zt| droops from DC to 15 MHz at
    ss_hot (0.90 of its DC value). A larger Cx or a larger alpha did not help (alpha up
    lowered it to 18.5 MHz). Fix: Cbs cut from 10 to 9 units, which lowers alpha to about 0.52:
    20.0 MHz at ss_hot with mismatch, 1.03 dB of peaking at tt.

## 8. Layout

35. **kit.via() made empty via stacks.** The helper passed every PCell parameter as a string,
    and the kit's via_stack code compares its row and column counts with integers. Fix:
    integers are passed as integers.
36. **RL as unequal rppd segments failed Sal.d and Sal.e.** The shorter segment's contact head
    sat beside its neighbour's salicide block. Fix: seven equal segments of 21.43 um, and the
    schematic now has the same seven.
37. **Separate via pads along the 0.16 um source and drain strips left 0.12 um notches (M1.b,
    399 errors).** Fix: one continuous 0.29 um pad per strip.
38. **Metal2 rectangles that stopped 5 nm short of their bars split xo and vdd in LVS.** Fix:
    every joining rectangle overlaps the one it joins.
39. **The fb TopMetal1 tab sat 0.38 um below the Cbs top-plate sheet (TM1.a).** Fix: the tab's
    edge is aligned with the sheet's.
40. **The divider's 18 units of 6u x 6u do not fit 25 um.** MIM spacing and the 0.6 um
    between two plates wider than 10 um (Mn.f) make a 4 x 5 array 28.2 um wide. The feedback
    piece is 28.2 x 33.6 um.

## 9. Linearity

41. **THD at ss is -32 dBc at 200 nA pp, against the -40 dBc stretch row.** HD2 is the same at
    fb, gi and xo and the buffer adds none, so it comes from the feedback network. The gate
    bootstrap turns the triode law's quadratic term -n/2 into alpha - n/2, and at the slow
    corners n is largest and V_ov smallest, so the residual (u / V_ov)(alpha - n/2) is largest
    there and grows 20 dB a decade with amplitude. No fix: THD is a stretch row. An alpha
    nearer n/2 at the low-V_ov corners, or more V_ov, would move it; alpha is a capacitor
    ratio and cannot follow n over the corners.

## 10. Model

42. **Two real poles misfit the open loop by 8 % at 15 MHz.** The core's gain falls more slowly
    than one pole from 1 to 10 MHz (308 at 100 kHz, 216 at 5 MHz), so a two-pole fit put
    |A(15 MHz)| at 158 against 147 and Zt at 15 MHz 4 % high (the first runs of the model bench
    at tt, extracted core). Fix: the open loop is fitted with two poles and a zero (a doublet
    near 2.3 and 3.3 MHz and a pole near 14 MHz). In the sign-off run of 2026-12-23 06:58 the
    misfit is 4 % rms from 100 kHz to 200 MHz and Zt at 15 MHz lands within 1 % of the
    transistors at tt.
43. **The gate network's scale was lost in the line fit.** With only v(gate)/v(fb) and Y12, the
    fit traded the divider's capacitance against r_gate (13 nF and 23 ohm, the same corner, in
    the first runs of the model bench at tt), because both are ratios. Fix: the in-driven run
    also records v(gate)/v(in), which the line's own capacitance sets against the divider's, and
    the joint fit gives 811 fF and 360 kohm at tt (sign-off run of 2026-12-23 06:58, extracted
    core).
44. **The open loop's fb mean drifted 47 to 103 mV at large swing.** With in forced, nothing
    holds fb's mean at in's level as the closed loop does, so the open-loop gain was read at a
    shifted operating point (the first runs of the model bench at tt, extracted core). Fix: the
    swing bench moves in's DC against the drift, predicted from the previous step as growing
    with the square of the amplitude, and records the residual with each step. In the sign-off
    run of 2026-12-23 06:58 the residual stays within 14 mV up to the 1.0 V fb target at every
    corner. On the two largest steps (fb targets 1.25 and 1.6 V), deep in clipping where the
    square law no longer holds, it reaches 55 mV at ss_cold. The model's 1 dB balance falls at
    fb amplitudes of 0.39 to 0.70 V, below those steps.
45. **The model's 1 dB point is 13 to 21 % above the transistors' at tt and the fast corners.**
    It is a describing function of the open loop at 15 MHz, read with a pure sine at in. In the
    closed loop the harmonics of fb come back to in through the line (a 1300 nA pp transient at
    ss_hot, the linearity deck run by hand on the extracted core, put 5 % second and 4 % third
    harmonic on v(in)), and the core mixes them back onto the fundamental, so the transistors
    compress sooner (-1.45 dB against -1.01 dB at 1300 nA pp, ff_hot, sign-off run of 2026-12-23
    06:58, extracted core). At ss_cold and ss_hot (3.0 V), whose open loop compresses at a
    smaller fb swing, model and transistors agree within 1 % (866 and 866, 818 and 822 nA pp).
    No fix in the model: the dynamic-range row is read from it, and the datasheet prints the
    transistors' compression beside it.

## 11. Margins beyond the specification

The runs in this section were made on 2026-12-23 with the drawn core extracted and the rest
schematic, unless stated otherwise. Entries 46 to 48 are the three recorded attempts on the
supply-rejection row, 49 to 51 those on the flatness row, 53 and 60 those on the noise
stretch, and 62 to 64 those on the THD stretch.

46. **The load resistor returned to vdd.** Supply rejection was 719 nA/V at tt (psrr bench,
    10 to 20 MHz). The string from xo to vdd put 26 uA/V of ripple into xo, about 90 nA/V at the
    input by itself. Fix: the string returns to vss through an hv NMOS switch on vbnc, which
    opens in power-down so that the xo clamp still holds xo a V_T above vss. Supply rejection
    fell to 239 (tt), 300 (ss_cold) and 231 nA/V (ff_hot), still above 100.
47. **vbp and vbpc lagged a vdd ripple by about 1 %.** Their filter capacitors go to vdd, but
    30 fF of estimated wire load to vss and the core's own wiring (vbp to vss, vbn and the
    replica's nodes, about 25 fF on the extracted core) left vbp 0.9 % behind vdd. With the
    load's 6 mS that is 55 uA/V into xo. Attempt: the wire loads referenced to vdd (the lines are
    to be routed inside a vdd shield), 4 pF of PMOS gate on vbp and 4 pF on vbpc. The schematic
    reached 120 to 190 nA/V, and the extracted core stayed at 210 to 330 nA/V.
48. **No practical decoupling reaches 100 nA/V.** Attempt: 8 pF of gate on vbp and vbpc and the
    buffer's lines split off (entry 50). With 1 nF ideal capacitors on all four PMOS gate lines
    the extracted core gives 74 nA/V at tt, and 12 pF more of gate oxide gives 142 nA/V, so the
    row needs either tens of pF under the element or a load whose current does not follow its
    gate line, and it stays in signoff/pending with its figures.
49. **|Zt| fell 2.3 dB across the band at ss_hot.** The flatness row read 2.28 dB at ss_hot,
    with a bump of 0.9 dB near 9 MHz and 0.905 Mohm at 20 MHz. Tried without success: Cx from
    20 to 16 um (2.14 dB), 20 % more core current (2.74 dB, bandwidth 19.5 MHz) and vbpc 0.2 V
    lower to give the load more V_DS (2.23 to 2.32 dB).
50. **The cascode gate lines carried xo and out back into the core.** xo reaches vbnc through
    the input cascode's gate-drain capacitance and out reaches vbpc through the buffer's cascode,
    so the core's gain sagged between 1 and 20 MHz (the model bench's doublet at 1.3 and 1.9 MHz
    at ss_hot). With 1 nF ideal capacitors on vbnc, vbpc and vbp the band was flat to 0.95 dB.
    Fix: the buffer's current source and cascode get lines of their own (vbpb, vbpcb), vbnc gets
    4 pF of gate and vbpc 4 pF, and Cx goes from 20 to 16 um, which trims the loop's peaking
    back. Flatness is 1.46 dB worst with mismatch at ss_hot (20 samples), bandwidth 25.4 MHz.
51. **The buffer cascode saw 3.39 V in power-down.** With its gate on its own line, fed only by
    the keeper's nA, vbpcb sat 0.11 V below vdd while out fell to 0.1 V (stress bench, ff_hot and
    ff_cold, schematic). Fix: an hv NMOS on pd sinks 0.3 to 1 uA from the vbpc diode in
    power-down, which holds the lines about 0.7 V below vdd. The power-down current rises to
    3.1 uA at ff_cold.
52. **The stress bench stopped at the burst's first edge.** ngspice gave a timestep too small
    at node in at ff_hot (and at ff_cold in an earlier tree). Fix: `rshunt=1e12` in the stress
    deck, which adds picoamps to each node.
53. **Noise at ff_hot is 205 fA/rtHz against the 200 fA/rtHz stretch.** The line gives most of
    it (4kT Re Y11 with the gate bootstrapped). Attempts: the vbnc decoupling of entry 50 cut it
    from 211.6 to 205.3 fA/rtHz; 20 % more core current gave 203.1 fA/rtHz and broke the
    flatness row at ss_hot (1.51 dB nominal). The row stays printed at its best figure.
54. **Wake at ss_cold grew from 1.47 to 1.93 us.** The hold switch on in is an hv NMOS driven
    by pd, so at 1.08 V it cannot hold in above about 0.40 V, 0.21 V under its working level at
    ss_cold. At release the loop saturates, fb swings to 1.5 V and back, and the divider drags
    the line's gate 0.4 V down when fb returns. The gate recovers through its 360 kohm feed
    with about 0.3 us, and the gain stays high meanwhile. The stronger vbnc and vbpc decoupling
    added about one 15 MHz period each. The 1 us aim is not met. The fix is a hold level that
    does not depend on the pd swing, which is a change to the drawn core.
55. **xo passed its rating during a transmit burst.** With in pulled low the input device turns
    off and the 1.9 mA load takes xo to 3.32 V (ff_hot) and 3.37 V (ff_cold) at 3.6 V, over the
    gate-bulk rating of every gate on xo (overload bench, extracted core; stress bench,
    schematic). The review's 3.33 V gate to source was xo's peak and fb's dip taken at
    different half-periods; the largest simultaneous xo - fb is 1.30 V. Fix: a clamp in tia_sf
    that sinks xo to vss above vbn + V_GS + V_SG (knee 2.4 V at ff_hot to 2.9 V at ss_cold),
    with a 6 um MIM kick from fb and its gate held at vss in power-down. xo now peaks at 2.80 to
    2.90 V and the tone recovers in 0.133 us at every corner.
56. **Clamps that did not hold.** A diode stack from xo to fb left xo at 3.32 V, because fb
    follows xo up and sinks only the follower's 0.3 mA. A comparator on vbp switched near
    vdd - 0.55 V, too high at 3.6 V and too close to the swing at 3.0 V. A reference fed from vbp
    fell to 0 V in power-down and put 3.49 V across its feed PMOS. Without the kick the clamp
    let xo overshoot to 3.12 to 3.20 V, and a kick on xo instead of fb raised Zt by 0.8 %.
    With its gate floating in power-down the clamp pulled xo to 0.1 V and put 3.5 V on the load
    cascode. Each was replaced by the design of entry 55.
57. **The planted bias fault was no longer caught by peaking.** After the margin work the
    peaking is at most 0.9 dB, and the vbp diode fault raises it only to 1.86 dB at ss_cold (the
    fault's run in the sign-off of 2026-12-23 16:00), under the 2 dB limit. The same fault takes
    the flatness row to 1.91 dB at ss_hot and Zt at 15 MHz to 1.299 Mohm, so the fault is now
    aimed at the flatness row.
58. **The feedback line's gate reached 3.3025 V in a burst at the x_ss_hot_low crossing.**
    At 3.0 V the load, not the clamp, stopped xo at 2.83 V, because the clamp's knee (vbn, an
    NMOS sense diode with 0.4 V of body effect and the comparator's V_SG) sat at the rail. fb
    followed to 1.45 V and the divider lifted the gate 0.53 V above vctrl's 2.77 V (stress
    bench, schematic, 2026-12-23 22:16). A 10 um sink from fb on the comparator's output alone
    gained 4 mV, because that output rose only to 0.84 V. An hv PMOS sense diode in its own
    well brought the knee under the rail (3.276 V with the sink), but it left the node
    between the diode and the comparator without a DC path, and the model bench's open-loop
    operating points then fell back to ngspice's transient one (clean-clone CI run of
    2026-12-24 00:21). Fix: the NMOS sense diode stays, the fb sink is 20 um and the kick
    capacitor from fb to the comparator's output grows from 6 um to 10 um a side, so the
    burst's first edge turns the sink on. The gate peaks at 3.264 V at the crossing (stress
    bench, schematic), and overload recovery is 0.133 us at ss_cold (extracted core).
59. **The stress bench stopped with a timestep too small before the burst.** With a few fF
    of estimated wiring on the clamp's nodes the run stopped 11 ns before the burst at ff_hot,
    and without it at ff_cold (stress bench, schematic). Fix: the largest step is 5 ns
    instead of 20 ns, so the solver meets the burst's first edge from a short step. A run
    takes 28 s instead of 10 s.
60. **The vbp decoupling capacitor was a noise source.** Attempt on the noise stretch (the
    third, after entry 53's two): at ff_hot the bias block gave 52.5 fA/rtHz of the 207.2 at
    the input, 34.7 of it from the 4 pF hv PMOS on vbp, whose 10 um fingers put the channel's
    resistance in series with its gate (noise bench, drawn core extracted, 2026-12-23 22:58).
    Fix: the vbp and vbnc capacitors are drawn as 2.5 um fingers of the same gate area, which
    cuts that resistance 16-fold. Noise at ff_hot is 204.2 fA/rtHz, supply rejection at tt and
    flatness at ss_hot are unchanged (206 nA/V, 1.45 dB with 20 samples). The stretch stays
    out of reach: the feedback line itself gives about 180 fA/rtHz at ff_hot, its eight units
    from 97.5 fA/rtHz at in down to 45 at fb, and the line is in the drawn core.
61. **The loop follower's drain sits 3.30 V above its gate in power-down at ff_hot.** With no
    current in the drain-drop diode its drain floats to 3.547 V while the power-down clamp
    holds xo at 0.249 V (stress bench, schematic, 2026-12-23 22:30, 3.2983 V, under the row's
    3.3 V). Tried: an hv NMOS from the drain to xo with its gate on fb, which passed a few tens
    of nA in power-down only and cut the figure to 3.21 V, but it stopped the channel's
    operating point from converging (the clean-clone CI run of 2026-12-24 00:21 fell back to
    ngspice's transient operating point on eight benches). It was taken out, and the margin
    stays as it was.
62. **The THD at the slow corners comes from the feedback line at 15 MHz, not the open loop.**
    At 200 nA pp the all-schematic channel reads -34.96 dBc at ss_cold, -37.64 at ss_hot, -40.91
    at tt and -39.88 at ff_hot (linearity bench, all schematic,
    2026-12-23). These follow the extracted sign-off run of 2026-12-23 16:25 (-34.8,
    -37.98, -39.96, -38.4). A deck with the same stimulus that records every signal-path device
    gives -35.0 dBc of HD2 on both fb and out at ss_cold. When in is driven by a pure sine at
    the same fb swing, with the loop closed only at DC, fb carries -45.8 dBc. With the line
    replaced by eight linear resistors the closed loop gives -47.3 dBc. Driven alone at 0.1 V
    with its gate at 0.543 of fb, the line's current carries -43.9 dBc of HD2 at 1.5 MHz, which
    is the static law and the model's -43.8 dBc. At 15 MHz it carries -34.0 dBc (-38.1 at
    ff_hot), and no alpha from 0.3 to 1.0 improves it by more than 3 dB. Cause: w RF C_G is near
    5, so the gate's quadrature current is as large as the signal. The current along the channel
    is then not uniform, and the bootstrap cancels the quadratic term only at low frequency. The
    open loop's own HD2 is not reduced either, because the shunt loop's unity-gain frequency
    (24.8 to 29.0 MHz, tia_loop bench, all schematic) sits at the second harmonic. The
    open-loop devices nearest the edge are the core load's XMP1 (63 mV above V_DSAT at ss_cold)
    and the follower's sink XMK (100 mV at ss_hot, 28 mV at ff_hot). The buffer cascode XMB1C
    sits 35 mV (ss_cold) and 120 mV (ss_hot) inside triode but adds no HD2 at out. Giving the
    core load 0.3 V more supply through ideal sources gained only 1.1 to 1.8 dB. With 0.4 V more
    and a follower three times wider, out reached -38.0 dBc at ss_cold. Fix: none outside the
    core reaches -40 dBc at ss_cold (entries 63 and 64).
63. **A wider loop follower trades ss_hot against ff_hot.** With XMS at 81 um (ng = 9) in place
    of 27 um, xo falls by about 0.13 V and the follower's gm rises by half. THD went from -34.96
    to -37.28 dBc at ss_cold, from -37.64 to -43.03 at ss_hot and from -40.91 to -41.59 at tt,
    but from -39.88 to -36.01 at ff_hot (linearity bench, all schematic, 2026-12-23). At
    ff_hot the open loop's HD2 partly cancels the line's, so a cleaner open loop exposes the
    line. Sinks of 60u/2u, 90u/3u, 18u/0.6u and 60u/1u for XMK moved ff_hot by 0.5 dB at most,
    and an 18 um follower cost 3.4 dB at ss_cold. Not kept.
64. **A split gate bootstrap cures the line but overstresses its gate.** This was a schematic
    experiment on tia_rf, which is part of the drawn core, and it was not made. The first four
    line devices were put on a gate at 0.27 of fb (3 units from fb, 8 to vss) and the last four
    on a gate at 0.96 (7 units from fb). Each gate was fed from vctrl through its own 300 kohm,
    with 2 fF from in to fb to restore the lead that the single gate gave. Alone, the line falls
    to -49 dBc at 15 MHz at ss_cold and ff_hot. On the channel the THD is -42.10 dBc at ss_cold,
    -42.32 at ss_hot, -43.40 at tt and -43.73 at ff_cold. At ff_hot it is -36.95, because the
    open loop's HD2 (-38.7 dBc at fb with in driven, -41.8 with an ideal sink in place of XMK)
    is no longer cancelled. The ac and tia_loop rows hold, with Zt at 15 MHz 0.907 to 1.085
    Mohm, bandwidth at least 28.4 MHz, peaking at most 1.05 dB, nominal flatness 0.34 to 0.91 dB
    and phase margin at least 63.6 deg. In the stress burst, however, the second gate follows fb
    and reaches 3.763 V over vss at x_ss_hot_low (stress bench, schematic, 2026-12-23). Without the 2 fF, Zt
    rose to 1.24 Mohm and peaking to 2.48 dB at ss_cold. The line cure needs a clamp on the
    second gate, and ff_hot then needs a follower sink with more V_DS than fb's 0.47 V leaves.
65. **The first driver of the hold switch's gate pulled q1 down at the release.** The first cut
    was an inverter on q1 whose PMOS gate was pulled back to q1 by a weak PMOS on vhg and whose
    NMOS was on iref. At the release the NMOS pulled vhg down while the PMOS was still on, the
    falling vhg kicked the PMOS gate to -0.5 V, and q1 fell to 0.47 V for about 1 us (wake
    bench, ss_cold, schematic). Fix: both devices of the inverter take hg, which a 2.5 uA mirror
    from vbp_r lifts and three hv NMOS diodes clamp, so they switch together and q1 supplies
    only vhg's own charge.
66. **Wider clamp diodes stopped the stress bench at ff_hot.** With the hg clamp drawn at 2 um
    and a 5 uA mirror, ngspice stopped with a timestep too small at node in on the burst's
    first edge at 30 us (stress bench, ff_hot, schematic). The clamp is nowhere near in, so this
    is the solver trap of entries 52 and 59 with little margin left. Fix: 1 um diodes at 2.5 uA, which
    run through at every corner. hg is 2.69 V at ff_hot, 0.12 V above q1, and 3.12 V at ss and
    3.6 V.
67. **Wake at ss_cold is 1.80 us, over its own 1.5 us target.** With the gate on vhg the hold
    passes vhold to in at every corner (0.508 V at ss_cold against 0.398 V before), and wake
    fell from 1.93 to 1.80 us (wake bench, ss_cold, extracted core). in still sits 0.10 V under
    its working level of 0.61 V, because vhold is 0.51 V there. The stack's nA must also charge
    the 500 fF at in, so vhold is still climbing at the release (0.45 V at 20 us, 0.51 V at
    30 us, schematic), and the loop still saturates. With an ideal 0.61 V in place of vhold the
    same bench gave 1.33 us (a diagnostic run, not a product change). Not fixed: the remedy is
    a hold level at in's working level that settles early in the power-down, which the
    always-on stack's nA cannot give.
68. **1 ns steps moved the THD figure.** With every linearity step at 1 ns, THD at 200 nA pp
    read -38.14 dBc at ss_hot against -37.95 dBc with 0.25 ns steps and -37.98 dBc with the
    former 0.5 ns steps (runs new_lin_ss_hot and try_lin_ref_ss_hot of 2026-12-23, extracted
    core). The integration's error grows with frequency, so at 67 steps a period the harmonics
    at 30 to 75 MHz lose more than the fundamental. Fix: the 200 nA step keeps 0.5 ns steps,
    and the gain steps run at 1 ns, where the gain reads about 0.15 % low at every amplitude
    alike.
69. **4 ns steps read the wake tone low.** With the tone held off until just before the release
    and a 4 ns largest step through the whole wake bench, the record ran in 4 ns steps (17 a
    period) and the final amplitude read 201.8 mV pp against 206.5 mV (runs try_wake_t4_tt and
    old_wake_tt of 2026-12-23, tt, extracted core). A period's peak-to-peak is read from the
    samples, and a 4 ns step can miss each peak by 1.8 %. Fix: a step pacer, two isolated
    20 MHz sines on 1 pF in quadrature from just before the release, whose truncation error
    holds the step near 1.5 ns (at most 2.2 ns) in the record; the final amplitude then reads
    206.9 mV pp.
70. **The hold gate's inverter on q1 stopped the channel's operating point from converging.**
    With the driver of entries 65 to 67 in the bias block, the model bench's operating point
    at ss_hot fell back to ngspice's transient operating point, which left in 0.4 mV off. The
    open loop of the swing deck turned that into 0.1 V at fb, its servo ran away, and the
    model bench stopped at four corners (clean-clone CI run of 2026-12-24 00:21). Runs of the
    operating point with each part of the driver removed in turn placed the cause in the
    inverter's PMOS, whose well sits at q1, the always-on stack's nA node; with the well at
    vdd the point converged, but hg at vss in power-down would then put 3.6 V from its gate to
    its well. The driver and the vhg port were taken out again, and the wake at ss_cold is
    1.93 us, 3 % inside the locked 2 us. A hold gate line from a stiffer level than q1 is the
    next step.
71. **The swing servo ran away from a transient operating point.** The servo predicted in's
    DC correction from the last step as growing with the square of the amplitude, so an
    operating-point offset of 99 mV at fb on the first step (ss_hot, a transient operating
    point) became a 10 mV correction on the second and clipped fb (model bench, 2026-12-24
    00:26). Fix: the first step's shift is held apart as the operating point's own offset.
    With the shorter swing deck of entry 68's change, the residual at ss_cold stays within
    3.4 mV up to the 0.5 V fb target and reaches -160 mV at the 0.6 V target, where fb starts
    to clip, then 33 to 115 mV on the clipped steps (model bench, ss_cold, 2026-12-24 00:48).
    The dynamic range there is 55.4 dB against 54.7 dB in the sign-off run of 2026-12-23
    06:58, with the 16-step deck.
72. **A power-down sink on the follower's drain broke a rating at the release.** A second try
    at entry 61: one hv NMOS of 0.3 um x 10 um from the follower's drain to xo with its gate
    on the follower's pd line held the drain at 3.30 V in power-down (2.88 V across the
    follower, 3.11 uA of power-down current at ff_cold), but right after the release its
    gate is at vss while the drain is still at 3.34 V, over the rating (stress bench, ff_hot,
    schematic, 2026-12-24 01:20). Two such devices in series left their middle node floating,
    and the release kicked it to 3.79 V across the upper one. Not kept; the margin of entry 61
    stands.

## 12. Wake repair and the strip's capacitors

73. **The power-down hold of vctrl had two states.** The hold current into vctrl came from
    long devices gated by vctrl itself, so a power-down after an active spell kept vctrl near
    2.5 V (tt), while one after the supply ramp left it at RF's turn-on point, 1.0 V, and at
    ff_hot even the first state decayed to 1.06 V (pdhold and pdramp runs, 300 us,
    schematic, 2026-12-24). From 1.0 V the wake waited for vctrl and then for the line's
    gate through its 300 kohm feed, which is what set 1.87 us at ss_cold. The wake_long
    bench's comment said that its 40 us let vctrl reach its held level; that was so at
    ff_hot alone. Fix: a start-up device, 0.3u/20u on pd from the load's diode to vss (XHS),
    makes the upper state the only one: 2.16 V (ff_hot) to 2.79 V (ss_cold) whether the
    power-down follows the ramp or an active spell. Wake 0.27 (ff_cold) to 1.00 us (ff_hot)
    on the extracted core (wake bench, 2026-12-24 03:37). Tried first: 0.3u/10u put the
    power-down current at 5.03 uA at ff_cold; 0.3u/35u left vctrl at 1.68 V at the release
    at ss_cold (wake 1.2 us); a start-up whose source sat on the clamp's tie node switched
    itself off too early (vctrl 1.05 to 1.41 V, wake 1.8 us at ss_cold). At 20 um the
    power-down current is 4.07 uA at ff_cold (supply bench, schematic), against 3.10 before.
74. **A bypass of the line's gate feed during a longer one-shot, tried and not kept.** A
    PMOS on bpn from vctrl to the line's gate, with the wake one-shot four times longer,
    took the wake to 0.93 to 1.13 us and the wake after an active spell to 0.53 to 1.20 us
    (wake and wake_long benches, five corners, schematic, 2026-12-24). While the bypass
    conducts, the divider does not bootstrap the gate, so the gain is off until the one-shot
    ends and the wake cannot be shorter than it. It also needs a PMOS well beside the line's
    gate inside the drawn line. The start-up of entry 73 was kept instead.
75. **The input hold's level does not set the wake any more.** With vctrl held near its
    working level, the line conducts in power-down and in and fb share one level, which the
    divider lifts while vctrl comes up: in is 0.86 V at ss_cold and 0.98 V at tt at the
    release (wake bench), 0.25 to 0.45 V above its working level, and the wake is still at
    most 1.0 us. The clamped level shifter for the hold switch's gate was therefore not built,
    and the switch stays on pd, whose gate never sees more than vlogic. Left as it is: after
    the supply ramp at ss_cold in reaches 1.10 V and falls back over about a millisecond
    (pdramp run, schematic), 0.22 V inside the lv rating of the input device's gate.
76. **The strip's capacitors did not fit beside tia_core.** The three leaves held 13.3 pF of hv
    MOS decoupling and 5.5 pF of MIM, 231 % of the strip's device level by the estimate of
    doc/capacitors.md. Without any one decoupling capacitor the supply rejection at ss_hot
    rose from 261 to 309 (vbnc), 335 (the buffer's two lines), 404 (vbpc) or 438 nA/V (vbp)
    (psrr bench, runs P1 to P4 of 2026-12-24, extracted core). Fix, in part: the buffer
    lines' 3.3 pF of decoupling became MIM, which can lie over the strip's devices; the vbn
    filter became an lv gate (2 pF in 160 um2; vbn stays under 1.13 V); the vbp and vbn
    filter resistors shrank from 170 to 40 um, whose corners (0.3 and 0.7 MHz) still leave
    their mirrors' noise far below the band's. Supply rejection 187 / 242 / 189 nA/V at tt /
    ss_hot / ff_hot, noise at ff_hot 204.2 fA/rtHz, stress_hv 3.296 V at ff_hot (runs Hc of
    2026-12-24). vbp's 3.3 pF went to MIM as well at first, and flatness then read 1.507 dB
    at ss_hot sample 12, over the row's 1.5 dB (clean-clone CI run of 2026-12-24 04:37); with
    the vbn or vbp filter resistor back at 170 um it stayed at 1.50 to 1.51 dB, and with
    XDPB back as hv gate it is 1.31 dB (ac bench, ss_hot, 20 samples, runs Ha to Hd), so
    XDPB stays MOS gate. Left: the device level is 189 % of the strip, and the excess is the
    decoupling of vbp and of the two cascode gate lines, vbpc and vbnc (entry 77).
77. **The cascode gate lines' own drive broke a rating at pd entry.** Attempt at the rest of
    entry 76: vbpc from its diode at 300 uA (1/gm about 1.7 kohm) and vbnc from its stack at
    200 uA on the filtered vbp, both with no filter and no decoupling. Together they held the
    supply rejection (192 / 237 / 202 nA/V, run E11; either alone took ss_hot to 422 or
    440 nA/V), took the leaves to 110 % of the strip and flatness to 1.07 dB, for 0.34 mA of
    active current, 213 fA/rtHz of noise at ff_hot (the stack's noise reaches the input
    device's drain through the cascode; from the unfiltered vbp_r it was 252) and |Zt| with
    mismatch up to 1.226 Mohm with 1.44 dB of peaking at ss_cold. But at pd entry the wide
    vbpc diode lifts vbpc at once to within 0.5 V of vdd, the load's cascode turns off while
    the load still conducts, and its drain-source reaches 3.59 V at ff_hot and ff_cold
    (stress bench, schematic, full run of 2026-12-24); 1 to 3.3 pF of MIM on vbpc left
    3.57 V. The follower's drain-gate margin of entry 61 also went, to 3.319 V at the
    release at ff_hot. Not kept. A second try (runs J1 to J4 of 2026-12-24, schematic) kept
    the narrow vbpc diode always on and switched the wide one by a PMOS on vbp_r: the rating
    at pd entry still broke (3.58 V), and the runs showed the cause was vbnc, not vbpc. The
    stack's source on the filtered vbp keeps its 200 uA for microseconds after pd rises,
    the 1 um pd pull-down cannot hold vbnc, so the cascode and the input device pull xo to
    vss while the load's cascode is off. A 10 um pull-down cured that (3.29 V on the load's
    cascode at ff_hot), but then vbnc fell ahead of the load and xo overshot to 3.34 V at pd
    entry at ff_cold (entry 28's case), and to 3.34 V at ff_hot with a 20 um one; the
    follower's drain-gate stayed at 3.32 V at the release at ff_hot. With the stack's source
    on vbp_r through its own 40 um filter and 1 pF (runs J5, J6), a 4 um pull-down held pd
    entry at 3.14 V at ff_cold, with 174 nA/V at ss_hot and 215.9 fA/rtHz at ff_hot, but
    the follower's drain-gate in power-down and at the release reached 3.321 V at ff_hot:
    xo sits at the core clamp's 0.23 to 0.25 V there while the follower's drain floats to
    3.55 V, the thin margin of entry 61, which the new lines' timing takes 20 mV further. A
    0.3u/40u sink on the follower's drain held that drain lower in power-down but saw
    3.36 V drain-source itself right after the release (runs J7, K1). Not kept. The next
    step is a higher power-down level of xo, in the drawn core's clamp.

## 13. The release after an active spell

78. **The load's cascode passed its rating at a pd release after an active spell.** After 2 us
    of power-down that follows an active spell, in sits 0.24 V above its working level and
    vbnc is up within 0.1 us of the release, so the loop saturates low (entry 30's case) while
    vbpc is still falling from its power-down level, 1 V above its own. The node between the
    load and its cascode then stays near vdd, and the cascode saw 3.351 V drain-source at ss,
    3.6 V, 0 C, 3.332 V at tt, 3.6 V, 0 C and 3.304 V at ff_cold (stress bench with the second
    release, schematic, 2026-12-24). The bench released pd only after the supply ramp, where
    vbp still holds the load off (3.263 V), and ran slow transistors only at 3.0 V. Fix: while
    the one-shot's x is high a second 60 uA mirror joins the vbpc leg (XN3x, XN3b), so vbpc
    falls with vbnc: the cascode's drain-source is at most 3.173 V over the twelve crossings of
    ss, tt and ff, 3.0 and 3.6 V, 0 and 70 C (runs f1), and 3.127 to 3.162 V after 0.3, 1, 5,
    13 and 20 us of power-down at 3.6 V (runs plenA, plenB, plenC). Tried and not kept: a
    bypass of vbpc's filter during the one-shot alone left 3.301 V (run v1); a 40 uA boost
    left 3.229 V (v4); 120 uA gave 3.03 V but took vbpc 1.1 V under its level (v2). The two
    devices redraw the channel's mismatch samples: the worst flatness at ss_hot is now
    1.470 dB (sample 5) against 1.312 dB before, with 1.159 dB unchanged without mismatch, and
    with the two devices tied to vss the samples are the same as with the boost (run dummy).
    The wake is one 15 MHz step (0.067 us) longer at ss_cold and ss_hot, at most 1.07 us. The
    two devices also move the saturation bench's use of ngspice's transient operating point
    from ff_cold to tt and ss_hot (the reference bench used it at five of eight corners
    before); the Newton solve first meets a singular matrix in the replica's string, with the
    new devices' gate at vss as well.
