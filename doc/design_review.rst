.. ------------------------------------------------------------------------------------------
.. design_review.rst: review findings, their fixes and what covers them
.. ------------------------------------------------------------------------------------------

Design review
=============

1. Scope
--------

The plan was reviewed by reading before any design work (R1 to R8, L1 to L6), the first cut was
reviewed with its netlists and a sign-off run (the second review's case 1, R9 to R11, L7 to L9),
and each finding was fixed in the architecture or the circuit. Cases 2 to 4 come from the model
bench's runs and the planted bias fault, worked as failing cases of the model. A row named below
is a row of the project's sign-off configurations: ``signoff/tia.toml`` (the locked rows, with
the drawn core extracted), ``signoff/tia_core.toml`` (the drawn core alone) and
``signoff/tia_schematic.toml`` (own rows that probe inside the core's schematic). Rows run at
the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot unless the row says otherwise.

2. Findings
-----------

Each finding is listed in the following table with its failing case, its severity, the fix and
the test or run that would fail if it came back.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - RF's distributed gate inside the shunt loop: with the gate at AC ground the line lags
       about w RF C_G / 6, and peaking reaches 4.6 to 7.3 dB.
     - serious
     - At the kit's 0.3 um minimum width C_G is about 55 fF, where a C_G / 6 bridge resonates,
       so the gate is driven at alpha (about 0.52) of the fb swing by a cap_cmim divider built
       from one unit (failures 1, 2 and 34).
     - Rows ``peaking`` and ``tia_loop_stability``; the layout fault ``divider_tab_on_gi``
       (the upper capacitor's tab drawn to the gate node), caught by LVS in
       ``signoff/tia_core.toml``.
   * - R2
     - Compression at 340 to 370 nA pp at ss_cold with the triode ceiling left out.
     - serious
     - V_ov of about 0.8 V at tt, and the gate bootstrap replaces the quadratic term -n/2 by
       alpha - n/2.
     - Row ``compression``; the crossings run (``doc/crossings.md``); the model bench's 1 dB
       point beside the transistors' at each corner (README, section 2).
   * - R3
     - A 20 uA diode mirrored 100 times puts about 365 fA/rtHz at the input.
     - serious
     - vbp and vbn filtered near 0.1 MHz, with a bypass for the wake.
     - Row ``noise`` (extracted core) with the bench's largest contributors.
   * - R4
     - The 5T OTA has no common-mode window at the replica's level.
     - serious
     - Matched hv PMOS followers lift both sensed nodes into an NMOS-pair OTA.
     - Row ``replica_loop_stability``; own row ``saturation`` at every corner and at the
       crossing x_ss_hot_low.
   * - R5
     - 3.6 V across an hv device where the rating is 3.3 V.
     - serious
     - Mirrors switch off from their NMOS side, vctrl never parks at vdd, and every mended case
       of R9 below.
     - Own rows ``stress_hv``, ``stress_hv_length`` and ``stress_lv``; the circuit fault
       ``drop_release_clamps`` (the replica's release clamps left out), caught by ``stress_hv``.
   * - R6
     - The replica loop's right-half-plane zero and a slow wake.
     - serious
     - A 12 um2 dummy gate on the reference node; vctrl held in power-down; UGF 0.6 to 1.8 MHz.
     - Rows ``replica_loop_stability`` and ``wake``; own rows ``wake_after_active`` and
       ``replica_loop_crossing``.
   * - R7
     - Nodes float in power-down: the input discharges and costs a 1 us recharge.
     - serious
     - The input is held at vhold by an hv switch, fb follows it through RF, xo is clamped.
     - Row ``wake``; own row ``stress_hv`` in power-down.
   * - R8
     - An hv input device adds about 2 pF at the input.
     - serious
     - The input device is sg13_lv under an hv cascode.
     - Rows ``noise`` and ``bandwidth``; own row ``stress_lv``.
   * - R9
     - Devices shorter than their rated length, and the stress check counted junctions.
     - serious
     - Every hv NMOS at 0.6 um or longer and every hv PMOS at 0.5 um or longer; the check
       holds gate pairs and drain-source to 3.3 V and leaves junctions out (12 V junction,
       5.3 V BVDSS); the release and entry transients mended (failures 27 to 33).
     - Own rows ``stress_hv`` (3.27 V worst, ff_cold, signoff run of 2026-12-23 06:58), ``stress_hv_length`` and
       ``stress_lv``; ``tests/test_stress.py`` covers each rule.
   * - R10
     - The capacitors alone exceed the element's footprint.
     - serious
     - The vctrl filter is hv gate oxide with MIM stacked over it and the OTA scaled to it;
       the cascode gate decoupling lives in the bias block; the divider and Cx sit over devices.
     - Goal ``tia_core.area_um2`` at most 6,000 um2 in ``signoff/tia_core.toml``; rows
       ``replica_loop_stability`` and ``wake`` on the extracted core.
   * - R11
     - Transimpedance with mismatch at the corner ends 3 % inside the limit.
     - serious
     - Follower sources 4u/4u and followers 4u/8u (sigma 3.4 % to 1.5 % in schematic runs at
       tt), reference re-centred on the extracted core.
     - Row ``transimpedance`` with 20 samples at every corner, extracted core.
   * - L1
     - The replica's chord error and the OTA offset move Zt.
     - lesser
     - A replica pair at +-0.1 V about the input copy; offsets cut as in R11.
     - Row ``transimpedance``.
   * - L2
     - vctrl is highest at ss, low passives, 70 C, 3.0 V.
     - lesser
     - See L8.
     - The crossings run; own rows at x_ss_hot_low.
   * - L3
     - Bandwidth margin at ss_hot.
     - lesser
     - Alpha lowered to about 0.52 (failure 34).
     - Row ``bandwidth`` with mismatch.
   * - L4
     - The line raises RF's noise by about 35 %.
     - lesser
     - Counted in the noise budget and in the model as 4kT Re(Y11) of the fitted line.
     - Row ``noise``; row ``model_agreement``, whose model prints the line's part (about
       164 fA/rtHz at tt against 132 fA/rtHz for 4kT/R, +54 % in power).
   * - L5
     - The linearity script must find the first 1 dB move either way.
     - lesser
     - Expansion and compression both searched.
     - ``tests/test_measure.py``.
   * - L6
     - CI time.
     - lesser
     - Linearity at nine amplitudes; long sweeps outside CI.
     - The CI run's time.
   * - L7
     - Coupling across RF lowers Zt at 15 MHz by about 5 % a femtofarad.
     - lesser
     - in is short, shielded by vss metal from fb and gi, and kept out from under the MIM
       plates; alpha set on the extracted core.
     - Rows ``transimpedance``, ``bandwidth`` and ``peaking`` on the extracted core.
   * - L8
     - vctrl headroom at ss, low passives, 70 C, 3.0 V: saturation margin -13.8 mV.
     - lesser (measured serious)
     - The OTA's load at 40u/2u for a 40 uA tail: its V_DSAT is lower.
     - Crossing x_ss_hot_low kept as a corner of ``signoff/tia_schematic.toml``: rows
       ``saturation`` and ``replica_loop_crossing``.
   * - L9
     - HD2 of -32 dBc at ss at 200 nA pp, the residual alpha - n/2 of the bootstrapped law.
     - lesser
     - None: THD is a stretch row (failure 41 gives the cause).
     - Row ``thd_stretch`` printed at every corner.
   * - Case 1
     - The wake passed on vctrl charge that a long power-down does not leave.
     - serious
     - vctrl actively held in power-down at RF's turn-on point.
     - Row ``wake`` (from a ramp with pd high) and own row ``wake_after_active``.
   * - Case 2
     - The model's compression from the bootstrapped triode law alone: with V_ov about 1.05 V
       and n - 2 alpha about 0.23 at tt the law moves 1 dB only near 4 uA pp, while the
       transistors compress at 1155 nA pp as fb nears vss, so the dynamic range would read
       about 11 dB high.
     - serious
     - The model takes the open loop's describing function at 15 MHz from a swing bench on the
       blocks (with in's DC servoed so fb's mean stays at in's level) and combines it with the
       exact law; the rest of the gap, 13 to 21 % at tt and ff, is recorded (failure 45).
     - Rows ``dynamic_range`` and ``compression``; the model's 1 dB point beside the
       transistors' in the README.
   * - Case 3
     - The model's noise must hold to the transistors' .noise within 1.5 dB on the 10 to
       20 MHz integral, at the same corner and on the same netlists.
     - serious
     - Block benches on the extracted core give the line's two-port, the input node's
       admittance and the open-loop input voltage noise; the line's noise is 4kT Re(Y11).
     - Row ``model_agreement`` at every corner.
   * - Case 4
     - A bias slip the model must see: the vbp diode drawn at the cascodes' 0.5 um instead of
       the loads' 1 um cuts the core's current, and peaking and Zt rise.
     - serious
     - None needed in the design: it is a planted fault.
     - Fault ``vbp_diode_length`` in ``signoff/tia.toml``, caught by row ``flatness`` (1.91 dB at
       ss_hot with the fault) since peaking stays under 1 dB.
   * - R12
     - The electrode over the channel is in no extraction; 200 fF more at in would cut the
       bandwidth at ss_hot to about 16 to 17 MHz and raise noise at ff_hot.
     - serious
     - The electrode's capacitance is the pad of the 350 fF that every bench keeps; the ac and
       noise benches repeat their runs with 200 fF more at in.
     - Stretch rows ``bandwidth_electrode`` and ``noise_electrode`` in ``signoff/tia.toml``,
       printed at every corner, and the datasheet's margins table.
   * - R17
     - A 20 uA pp burst of three periods at 15 MHz took xo to 3.32 V at ff_hot, over the
       gate-bulk rating of the gates on xo.
     - serious
     - A clamp in the loop follower block sinks xo to vss above vbn + V_GS + V_SG, kicked from
       fb, and pulls fb down with it, so the feedback line's gate stays under 3.3 V where vctrl
       is highest (failure 58); the stress bench carries the burst.
     - Row ``overload`` (recovery within 0.5 us) at every corner in ``signoff/tia.toml``; row
       ``stress_hv`` with the burst in ``signoff/tia_schematic.toml`` at every corner and the
       x_ss_hot_low crossing.
   * - R18
     - Supply ripple at 15 MHz reached out at -4 to -5.5 dB, 350 to 770 nA/V at the input.
     - serious
     - The gain resistor returns to vss through a switch; vbp, vbpc and the buffer's own lines
       are decoupled to vdd. The row's 100 nA/V is not reached (210 to 330 nA/V) and stands in
       ``signoff/pending`` after three recorded attempts.
     - Row ``psrr`` at every corner in ``signoff/tia.toml`` (benches/psrr.sp).
   * - L10
     - THD at 200 nA pp is about -31 dBc at the slow corners, from the open loop.
     - lesser
     - Not mended. Runs that drive the line alone and the open loop alone place the cause in
       the feedback line at 15 MHz, where its gate's quadrature current defeats the bootstrap
       (failure 62), not in the open loop; the model's law term is the static law and misses
       it. A wider follower and a split gate bootstrap were tried (failures 63 and 64).
     - Stretch row ``thd_stretch`` at every corner, printed with its best figure.
   * - L11
     - \|Zt\| spans 2.8 dB from 10 to 20 MHz at ss_hot.
     - lesser
     - The cascode gate lines are decoupled harder and the buffer's are split from the core's,
       so xo and out no longer reach the core's cascodes; Cx goes to 16 um.
     - Row ``flatness`` with 20 mismatch samples at every corner in ``signoff/tia.toml``.
   * - R13
     - With vdd up and vlogic absent, pd of every ring channel sits near 0 V, so 32 channels
       draw about 105 mA and the level shifters hold random states.
     - serious
     - Planned for the ring: a logic-good detector in hv devices holds every pd high and every
       switch open until vlogic is up and reset has run; each reference copy is gated by pd.
     - Not built yet (``ring`` in ``signoff/pending``); a ring power-up bench in both supply
       orders with vlogic held at 0 V for 10 us is planned.
   * - R14
     - A binary select through level shifters whose edges are skewed passes through a third
       code and closes a third switch.
     - serious
     - Planned for the ring: sel_en gates the 3.3 V decoder, and sel moves only while sel_en
       has been low for two cycles.
     - Not built yet (``ring``); the ring bench's overlap figure of the switches' gate drives.
   * - R15
     - A reference tap alone does not make a gain mode: at 0.5 Mohm peaking rises to about
       3.6 dB and vctrl passes vdd at the slow, hot, low-passives crossing.
     - serious
     - Planned: a low-gain mode switches an equal line section in parallel and halves the
       core's gain with it.
     - Not built yet (``gain_modes`` in ``signoff/pending``); each mode's own rows.
   * - R16
     - One group of eight channels over a walk through eight selections takes about 15 minutes
       a corner on one thread, more with the controller as transistor cells.
     - serious
     - Planned: the controller's RTL co-simulated with one group over a short sequence that
       keeps the hard cases; the whole ring once at tt as a recorded make target.
     - Not built yet (``ring``); the CI time of the ring's configuration.
   * - L12
     - Four channels at 4.0 mA exceed a 15 mA ring budget, a reference copy that sinks 20 uA
       in power-down costs 640 uA in sleep, and tia_core spans 69.96 of the 70 um pitch.
     - lesser
     - The ring budget is four channels' current plus 1 mA; reference copies are gated by pd;
       the tiling rails run over tia_core on upper metal.
     - Not built yet (``ring`` and ``channel_layout``); the ring's supply rows and a DRC of
       two abutted channels.
   * - R19
     - The wake at ss_cold grew to 1.93 us against the locked 2 us, because the hold switch on
       in, driven from the 1.2 V pd, held in 0.21 V under its working level.
     - serious
     - Mended at the cause the runs found: the power-down hold of vctrl had a second state at
       RF's turn-on point, which it kept after a power-up, so the line stayed off at the
       release and its gate then lagged vctrl through its 300 kohm feed (failure 73). A
       start-up device on pd makes the upper state the only one, within 0.5 V of vctrl's
       working level once settled (2.16 V at ff_hot to 2.79 V at ss_cold). The wake is 0.27 (ff_cold) to 1.00 us (ss_hot, ff_hot) and after an
       active spell 0.27 to 0.93 us, at 3.97 uA of power-down current at ff_cold (sign-off run
       of 2026-12-24 05:06, extracted core). The line then conducts in power-down, in's held
       level no longer sets the wake, and the switch on in stays on pd (failure 75); a
       bypass of the gate feed was tried and not kept (failure 74).
     - Rows ``wake`` and ``wake_after_active`` at every corner in ``signoff/tia.toml``, and
       ``supply_powerdown`` for the start-up's current.
   * - R20
     - The strip beside tia_core (3,878 um2) cannot hold the bias block's, loop follower's and
       buffer's 5.5 pF of MIM and 13.2 pF of hv gate decoupling with their devices.
     - serious
     - Tabled, partly mended, not closed. doc/capacitors.md lists every capacitor with its
       line, value, kind, largest voltage across it, area and the row that needs it, and the
       strip's floor plan by leaf. The buffer lines' decoupling moved to MIM (over devices),
       the vbn filter to lv gate, and two filter resistors shrank, which took the device level
       from 231 to 189 % of the strip (failure 76); vbp's decoupling as MIM broke flatness and
       stays MOS gate. The rest is that and the cascode gate lines' decoupling; their own drive
       fitted at 110 % but broke the load cascode's rating at pd entry and was not kept
       (failure 77).
     - doc/capacitors.md (generated from the sign-off run by doc/capacitors.py, with
       tests/test_capacitors.py); ``channel_layout`` in ``signoff/pending``.
   * - R21
     - A clean clone's CI took 26 min 36 s against the 30 minute aim, before the ring's
       benches.
     - serious
     - The linearity steps run 20 periods in 1 ns steps (the 200 nA step at 0.5 ns), the swing
       deck 12 amplitudes of 8 periods, wake_long starts from the active operating point, and
       the wake and function benches take 4 ns steps with a step pacer in their records; each
       bench's cost at tt is in the README. The figures agree with the longer benches within
       0.2 % (failures 68 and 69).
     - The clean-clone CI runs of 2026-12-24 with an empty HOME: 15 min 55 s and 18 min 27 s
       before the wake repair, 17 min 32 s and 17 min 5 s after it (commits 330b993 and
       4089b8d); ``make run`` on eight cores as the README gives it.
   * - L13
     - With 1 nF from vctrl to vss the supply rejection moved only from 206.7 to 202.8 nA/V at
       tt: the input node carries the ripple, not vctrl.
     - lesser
     - Recorded as the cause in failure 48; a load whose current does not follow vdd, or more
       gm, is the remaining lever. The removal runs of failure 76 show the other side: each
       PMOS gate line's and vbnc's decoupling is needed for today's figure at ss_hot, which is
       what keeps the strip from fitting.
     - Row ``psrr`` at every corner, in ``signoff/pending`` with its figures.
   * - R22
     - A closed hv transmission gate at 3.6 V has 3.6 V from gate to bulk; an open PMOS beside
       a powered-down channel's out at 0.1 V has 3.5 V from gate to drain.
     - serious
     - The hold: the switch on in keeps pd (at most vlogic, 1.32 V) on its gate, so the
       channel has no hv gate driven to vdd (failure 75). The ring: gate rails clamped within
       3.3 V of every terminal, and the stress check on the decoder, shifters, multiplexer and
       detector at both ff corners in every mode, planned.
     - Rows ``stress_hv`` and ``stress_lv`` of ``signoff/tia_schematic.toml`` at ff_cold,
       ff_hot and x_ss_hot_low for the hold; the ring's part not built yet (``ring``).
   * - R23
     - Two steps three cycles apart move sel while sel_en is high, so two switches' drives
       overlap through the shifters' skew.
     - serious
     - Planned for the controller: one sequence for every change, with the rules asserted on
       the RTL at step spacings of one to five cycles.
     - Not built yet (``ring``); the controller's self-checking bench.
   * - R24
     - With vlogic first and vdd absent, ready rises over a ring with no supply.
     - serious
     - Planned: pwr_ok from the detector enters the controller's reset, and the wake count
       starts at the later of the pd release and the reset's release.
     - Not built yet (``ring``); the power-up bench in both orders and with a vlogic dip.
   * - R25
     - With vlogic absent every channel is out of power-down with its reference cut, so its
       pd-driven protections are off and the buffer cascode sees 3.39 V at 3.6 V.
     - serious
     - Planned: the detector pulls every pd to about 1.2 V from the vdd side behind an hv
       series device.
     - Not built yet (``ring``); stress through the power-up bench.
   * - R26
     - One channel costs about 6 CPU s per simulated us from a supply ramp, so a 38 us group
       sequence takes about 30 minutes a corner.
     - serious
     - Planned: the group bench starts from the operating point with nodesets and keeps a
       short sequence; the other corners run only if the 30 minute aim holds.
     - Not built yet (``ring``); the group bench's CPU time in the README.
   * - L14
     - ready could stay high after sel_en falls.
     - lesser
     - Planned: ready falls on sel_en's edge.
     - Not built yet (``ring``); the controller's bench asserts that ready implies sel_en high
       for two cycles.
   * - L15
     - An asynchronous reset races sel against sel_en.
     - lesser
     - Planned: reset clears sel_en and sets pd asynchronously and clears sel two cycles later.
     - Not built yet (``ring``); the controller's reset test.
   * - L16
     - Step to ready cannot meet 2 us with two synchroniser cycles, two break-before-make
       cycles and WAKE_CYCLES.
     - lesser
     - The ring figure is about 2.3 us, with the selected channel's gain within 1 dB at
       ready's rise.
     - Not built yet (``ring``); the group bench's step-to-ready figure.
   * - L17
     - Two mode bits synchronised a cycle apart can pass through a third mode.
     - lesser
     - Planned: a mode is accepted after its synchronised code has held for two cycles.
     - Not built yet (``ring``); the controller's bench skews the bits by a cycle.
   * - L18
     - tia_core's right-edge NWell ends 0.54 um from a neighbour's left-edge P+ tie at a 70 um
       pitch, against 0.62 um for NW.f1.
     - lesser
     - Planned: edge clearance when the channel is drawn.
     - Not built yet (``channel_layout``); a DRC of two abutted channels in both orientations.
   * - L19
     - A stale estimate of the strip's blocks in the ring's tiling paragraph.
     - lesser
     - Mended in the architecture.
     - Nothing to run.
   * - Case 5
     - At 3.6 V, 0 C, a pd release after an active spell put 3.35 V on the load cascode's
       drain-source.
     - serious
     - The vbpc leg doubles during the wake one-shot (failure 78).
     - Own row ``stress_hv`` at x_ss_cold_high, x_tt_cold_high.
