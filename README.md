# jolrange_tia: receive channel of a forward-looking IVUS chip (IHP SG13G2)

jolrange_tia is one receive channel of a forward-looking intravascular ultrasound ring on IHP
SG13G2. It is a shunt-feedback transimpedance amplifier of 1 Mohm at 15 MHz over the 10 to 20 MHz
imaging band, and it sits under one 70 um x 140 um CMUT element. Its feedback resistance is a
long-channel triode sg13_hv NMOS (8 series units of 0.3 um x 5 um), whose gate is held by a replica
loop against a zero-TC on-chip reference, so the transimpedance is untrimmed over process, 3.0 to
3.6 V and 0 to 70 C. The line's distributed gate (about 55 fF) is driven at about half of the
output swing by a capacitive divider, which flattens the feedback and linearises the triode law.
Power-down comes from 1.2 V logic. The datasheet (doc/datasheet.md) gives every figure with its
source; this file gives the design, its results and how they are made.

## 1. Block diagram

```
   element bias (bench)                                   vctrl (held by the replica loop)
        |                              +------------------------------------------+
      150 fF      +-- RF: 8 x sg13_hv NMOS 0.3/5 um, gate divider (alpha ~0.52) --+--+
 i_el -->||       |                                                           |      |
 ---------+-- in -+--> tia_cs: lv NMOS in, hv NMOS cascode, hv PMOS cascode --xo--> tia_sf --+-- fb
          |       |    load, RL and Cx set gain and pole                             |       |
        350 fF    |                                                                   |   tia_buf --> out (2 pF)
          |     (in held in power-down)                                               |
         vss   tia_replica: replica pair of RF's line, rhigh+rppd reference, 5T OTA on level-
               shift followers, vctrl filter, power-down hold  ----> vctrl
  iref (20 uA) --> tia_bias: mirrors, filtered gate lines, wake bypass, power-down, vhold
  pd (1.2 V)  ---> tia_bias, tia_cs, tia_replica, tia_sf
```

The channel `tia_channel` has the ports listed in the following table.

| port | direction | function |
|---|---|---|
| in | input | element bottom electrode; its DC is set inside, the element bias is the bench's |
| out | output | buffer output, drives 2 pF; DC 1.703 V (ff_hot) to 1.998 V (ss_cold) in the ac bench of the sign-off run of 2026-12-24 17:51, extracted core |
| iref | input | 20 uA into the pin |
| pd | input | power-down, active high, 1.2 V logic |
| vdd, vss | supply | 3.0 to 3.6 V, 0 V |

The leaves are one subcircuit a file in circuits/: tia_bias, tia_cs, tia_sf, tia_rf, tia_replica
and tia_buf. tia_cs, tia_rf and tia_replica are drawn as one cell, tia_core
(circuits/tia_core.spice joins them, layout/tia_core.py draws them), and
circuits/tia_channel.spice joins tia_core with the bias block, the loop follower and the buffer.

## 2. Results

The following table gives every row of the specification (locked in signoff/tia.limits.toml)
and the project's own rows, with the worst figure over the five corners and, for transimpedance
and bandwidth, over 20 fixed-seed mismatch samples at each corner. The source column says
whether the drawn core was simulated from its extraction (capacitance) or every block from its
schematic. The table is written by doc/results_table.py from the sign-off run named in it.

| row | limit | at tt | worst (where) | status | source |
|---|---|---|---|---|---|
| function_typical | 0.75 to 1.3 Mohm | 1.033 | 1.033 (tt) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| function | 0.75 to 1.3 Mohm | 1.033 | 0.9108 (ff_cold) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| transimpedance | 0.75 to 1.3 Mohm | - | 0.8768 (ff_cold sample 17) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| bandwidth | >= 18 MHz | - | 25.37 (ss_hot sample 5) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| peaking | <= 2 dB | 0.8813 | 0.8813 (tt) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| tia_loop_stability | >= 45 deg | 70.09 | 68.21 (ss_cold) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| replica_loop_stability | >= 50 deg | 88.79 | 70.3 (ss_cold) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| noise | <= 300 fA/rtHz | 184.5 | 204.2 (ff_hot) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| noise_stretch | <= 200 fA/rtHz | 184.5 | 204.2 (ff_hot) | stretch, gates nothing | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| compression | >= 400 nA pp | 1269 | 846.4 (ss_hot) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| thd_stretch | <= -40 dBc | -39.82 | -34.74 (ss_cold) | stretch, gates nothing | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| dynamic_range | >= 40 dB | 58.19 | 53.78 (ss_hot) | met | model, parameters from block benches on the extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| model_agreement | <= 1.5 dB | 0.3022 | 0.3317 (ss_hot) | met | model, parameters from block benches on the extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| supply_active | <= 4.5 mA | 3.222 | 3.222 (tt) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| supply_powerdown | <= 5 uA | 2.478 | 3.968 (ff_cold) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| wake | <= 2 us | 0.5333 | 1.067 (ss_hot) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| wake_after_active | <= 2 us | 0.3333 | 0.9333 (ss_hot) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| overload | <= 0.5 us | 0.2 | 0.2 (tt) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| flatness | <= 1.5 dB | - | 1.47 (ss_hot sample 5) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| bandwidth_electrode | >= 18 MHz | 28.5 | 24.12 (ss_hot) | stretch, gates nothing | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| noise_electrode | <= 300 fA/rtHz | 197.1 | 217.9 (ff_hot) | stretch, gates nothing | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| psrr | <= 100 nA/V | 187.8 | 242.1 (ss_hot) | pending | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |
| stress_hv | <= 3.3 V | 2.989 | 3.296 (ff_hot) | met | schematic, signoff run of 2026-12-24 17:51 |
| stress_hv_length | <= 0 devices | 0 | 0 (tt) | met | schematic, signoff run of 2026-12-24 17:51 |
| stress_lv | <= 1.32 V | 1.051 | 1.127 (x_ss_hot_low) | met | schematic, signoff run of 2026-12-24 17:51 |
| reference_tc | -300 to 300 ppm/K | -15.42 | -38.81 (x_ss_cold_high) | met | schematic, signoff run of 2026-12-24 17:51 |
| reference_tc_applied | <= -1500 ppm/K | -2267 | -2254 (ff_cold) | met | schematic, signoff run of 2026-12-24 17:51 |
| saturation | >= 0 mV | 665.6 | 20.19 (x_ss_hot_low) | met | schematic, signoff run of 2026-12-24 17:51 |
| replica_loop_crossing | >= 50 deg | - | 124.8 (x_ss_hot_low) | met | schematic, signoff run of 2026-12-24 17:51 |
| rf_dc | 0.8 to 1.25 Mohm | 0.9556 | 0.8426 (ff_cold) | met | extracted core, the rest schematic, signoff run of 2026-12-24 17:51 |

The model bench at each corner gives the figures in the following table, beside the transistors' (signoff run of 2026-12-24 17:51, block benches and channel on the drawn core extracted, the rest schematic). The transistors' transimpedance is the ac bench's, their noise the channel's .noise, their 1 dB point the linearity bench's, and their dynamic range is computed from those two as the model's is. The table is written by `doc/results_table.py RUN --model`.

| corner | Zt 15 MHz model / transistors (Mohm) | noise model / transistors (fA/rtHz) | noise error (dB) | 1 dB point model / transistors (nA pp) | dynamic range model / transistors (dB) |
|---|---|---|---|---|---|
| tt | 1.036 / 1.035 | 191.0 / 184.5 | 0.30 | 1388 / 1269 | 58.2 / 57.7 |
| ss_cold | 1.118 / 1.118 | 177.7 / 171.0 | 0.33 | 1073 / 1036 | 56.6 / 56.6 |
| ss_hot | 1.129 / 1.106 | 200.3 / 192.8 | 0.33 | 875 / 846 | 53.8 / 53.8 |
| ff_cold | 0.909 / 0.913 | 186.8 / 181.0 | 0.27 | 1574 / 1416 | 59.5 / 58.8 |
| ff_hot | 0.934 / 0.926 | 210.7 / 204.2 | 0.27 | 1330 / 1145 | 57.0 / 55.9 |

The ac bench at the five corners without mismatch, same run, gives the figures in the following
table (drawn core extracted, the rest schematic).

| corner | vctrl (V) | Zt at 15 MHz (Mohm) | bandwidth (MHz) | peaking (dB) | flatness (dB) |
|---|---|---|---|---|---|
| tt | 2.300 | 1.035 | 31.2 | 0.88 | 0.54 |
| ss_cold | 2.300 | 1.118 | 30.4 | 0.85 | 0.54 |
| ss_hot | 2.503 | 1.106 | 26.6 | 0.63 | 1.16 |
| ff_cold | 2.150 | 0.913 | 34.6 | 0.85 | 0.33 |
| ff_hot | 2.389 | 0.926 | 30.6 | 0.84 | 0.78 |

With mismatch the transimpedance spans 0.877 Mohm (ff_cold) to 1.165 Mohm (ss_cold), inside the
0.825 to 1.18 Mohm band that is 10 % inside both limits. The stress rows hold hv devices to the
process specification's 3.3 V on gate-source, gate-drain, gate-bulk and drain-source, count no
drain- or source-to-bulk junction (rated 12 V, BVDSS 5.3 V) and fail any hv NMOS under 0.6 um or
hv PMOS under 0.5 um. The crossings of process, supply, temperature and passives that the five
corners leave out were run once outside CI, before the stress bench carried a release after an
active spell, and every row held there (doc/crossings.md). Three crossings are kept as corners
of signoff/tia_schematic.toml: the one with vctrl highest (ss, low passives, 70 C, 3.0 V), where
the saturation margin is 20 mV, and slow and typical transistors at 3.6 V, 0 C, where the load's
cascode comes closest to its drain-source rating at that release.

Three own rows go beyond the specification, and the datasheet's section 8 gives them at each
corner (sign-off run of 2026-12-24 17:51, drawn core extracted, the stress bench on the
schematic). Supply ripple referred to the input is 188 (tt) to 242 nA/V (ss_hot) against the
row's 100 nA/V, and the row stands in signoff/pending after three recorded attempts. After a
transmit burst of three periods of 20 uA pp at 15 MHz the tone is back within 1 dB in 0.133
to 0.2 us, and the stress bench carries the same burst, with the feedback line's gate at
3.2645 V at the vctrl-highest crossing. With 200 fF more at in, for an electrode whose
capacitance would come on top of the pad's, the bandwidth is at least 24.1 MHz (ss_hot) and the
noise at most 217.9 fA/rtHz (ff_hot).

## 3. Model

The noise and error model (model/tia_model.py) is written as its equations in SI units. Its
command bench (model/bench.py, bench `model` of signoff/tia.toml) runs at each corner on the same
netlists as the rows, the drawn core extracted: an operating point of the channel, then block
benches that hold in, fb or xo to measure the feedback line's two-port and triode law (R, C_G,
C_B, alpha, C_div, r_gate, V_ov, n), the input node's capacitance, the open loop's gain, poles
and input voltage noise, gm, and the open loop's describing function at 15 MHz. The equations
then give Zt(f), the input noise density with its parts, the compression curve and the dynamic
range, and the bench runs the channel's own .noise for the model_agreement row. The model's
figures and the transistors' are listed side by side in section 2, and doc/datasheet.md
describes the equations and where the model departs from the transistors.

## 4. Drawn core

tia_core holds the core stage, the feedback line with its divider and the replica loop with its
OTA, reference string and vctrl filter. It is drawn by one gdstk script from the kit's device
PCells and wired by hand. The replica's chains use RF's unit in RF's orientation, interleaved
A B B A with dummies at the row ends; the OTA pair, load and level-shift followers are in
common-centroid groups; the divider's two capacitors are built from one 5.3 um unit; the vctrl
filter's MIM sits over its hv MOS capacitors and Cx over the PMOS load. The input pads of the
core stage and the line face each other, and the input wire is shielded by vss metal.

![tia_core](doc/tia_core.png)

The core's figures against its budget and the element are listed in the following table
(signoff/tia_core.toml, whose run passes DRC, LVS, extraction, its row and its goals).

| figure | value | budget |
|---|---|---|
| bounding box | 69.96 um x 84.61 um | |
| area | 5,919 um2 | at most 6,000 um2 |
| share of the 70 x 140 um element (9,800 um2) | 60.4 % | the rest for bias, loop follower and buffer |
| RF at DC set by the replica loop (row rf_dc), extracted, sign-off run of 2026-12-24 05:09 | 0.843 (ff_cold) to 1.080 (ss_hot) Mohm | 0.8 to 1.25 Mohm |

The picture is made by doc/render_layout.py (`make layout-png`) from the built GDS.

The bias block, the loop follower and the buffer are not drawn yet. Their capacitors and the
floor plan estimate of the 70 x 55.4 um strip beside tia_core are listed in doc/capacitors.md
(`make capacitors`, from the sign-off run of 2026-12-24 17:51): the three leaves need about
190 % of the strip's device level, the excess being the hv MOS decoupling of vbp, vbpc and
vbnc, which the supply rejection at ss_hot and the flatness need (doc/failures.md 76 and 77).

## 5. Commands

```
make run
make check
```

`make run` is the main job. It builds the venv and the layout, then runs every bench of
signoff/tia.toml at tt through `signoff sim`, with the rows' mismatch samples, and leaves its
runs in build/signoff/tia.tt. It exits non-zero while any row misses at tt: today the supply
rejection row (psrr) does, and it stands with its figure and reason in signoff/pending. The
misses are printed at the end of its output as `row NAME, missed`. It runs on as many cores
as the machine has (JOBS, default `nproc`): on a fresh clone with an empty HOME it took 4 min
3 s on eight cores, the venv's build included (2026-12-24). `make check` is the test command
that CI runs: pytest, then `signoff run` on each configuration in signoff/.

Both commands create build/venv when it is missing. It is made over the Python that carries
KLayout's module ($PYTHON_EXE, else /opt/eda/bin/python3) with that Python's site packages, and
numpy, scipy, pytest, matplotlib and gdstk are installed into it from PyPI. Every Python script
that make starts runs in this venv. The targets that call `signoff` put its bin first on PATH,
so the benches' `python3` scripts run there as well. The rest comes from the machine: ngspice
45, the IHP SG13G2 kit under PDK_ROOT, Magic, Netgen, KLayout and `signoff`, the project's
sign-off command. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The other targets are listed in the following table. JOBS sets the cores that `make run` and
`make sim` give `signoff sim` (default: the machine's cores, `nproc`).

| command | what it does |
|---|---|
| `make test` | pytest of the measurement scripts, the model and its bench, the datasheet script, the stress check and the bench wiring |
| `make venv` | creates build/venv and installs the packages |
| `make layout` | builds build/gds/tia_core.gds from layout/tia_core.py |
| `make layout-png` | doc/tia_core.png from the built GDS |
| `make sim BENCH=ac CORNER=tt` | one bench at one corner through `signoff sim` (BENCH=model runs the model bench) |
| `make linearity` | the long linearity sweep at the five corners, recorded in doc/linearity.md |
| `make datasheet` | doc/datasheet.md and its plots from the last whole sign-off run |
| `make capacitors RUN="DATE TIME"` | doc/capacitors.md, the capacitor table and the strip's floor plan estimate, from the last whole sign-off run |
| `make crossings` | each block's shortest bench at the corner crossings, recorded in doc/crossings.md |
| `make tables` | the gm/ID tables under build/tables/ that the sizes cite |

The configurations are listed in the following table.

| configuration | kind | what it judges |
|---|---|---|
| signoff/tia.toml | models | the locked rows, with the drawn core extracted and the rest schematic |
| signoff/tia_core.toml | analog | the drawn core: DRC, LVS, extraction, RF at DC, area |
| signoff/tia_schematic.toml | models | own rows that read devices inside the core (stress, saturation, reference) on the schematic, and three crossings |

`signoff run` starts every run of a configuration at once, in the order of its rows, on a
pool of as many threads as there are cores, and `make signoff` runs the configurations one
after another. A configuration's time is therefore close to the sum of its runs' CPU time
over the cores. The CPU time of each bench at tt on one thread is listed in the following
table, from runs of 2026-12-23/24 with the drawn core extracted (`signoff sim CONFIG BENCH
--corner tt --samples 0 -j 1`). Each figure includes about 4 s of extraction and start-up,
and the runs shared the machine with other jobs, so a figure can move by a fifth between runs.

| bench | configuration | analysis | CPU at tt (s) | runs in a sign-off |
|---|---|---|---|---|
| function | tia | transient of 27 us from the supply ramp | 79 | 5 |
| ac | tia | operating point and two AC sweeps | 10 | 105 |
| tia_loop | tia | AC loop gain | 11 | 5 |
| replica_loop | tia | AC loop gain | 10 | 5 |
| noise | tia | three noise sweeps | 17 | 5 |
| linearity | tia | nine transients of 1.33 us from the operating point | 214 | 5 |
| supply | tia | transient of 60 us from the supply ramp | 42 | 5 |
| wake | tia | transient of 36 us from the supply ramp | 126 | 5 |
| wake_long | tia | transient of 50 us from the operating point | 178 | 5 |
| overload | tia | transient of 3.7 us from the operating point | 68 | 5 |
| psrr | tia | two AC sweeps | 16 | 5 |
| model | tia | block benches, 12 swing transients, the channel's noise and AC | 210 | 5 |
| stress | tia_schematic | transient of 50 us from the supply ramp, 5 ns largest step | 57 | 8 |
| saturation | tia_schematic | operating point | 14 | 8 |
| reference | tia_schematic | three operating points | 37 | 8 |
| replica_loop | tia_schematic | AC loop gain | 7 | 1 |
| core_rf | tia_core | DC sweep | 7 | 5 |

The ac bench runs at each corner once without mismatch and with 20 mismatch samples, and the
planted bias fault runs the flatness row's runs again. At ss_cold, the slowest corner, the
longest benches took 242 s (linearity), 234 s (wake_long), 213 s (model), 195 s (wake) and
106 s (function).

## 6. Documents

- doc/datasheet.md: the datasheet, with every figure and its source, generated by
  doc/datasheet.py from one whole sign-off run.
- doc/capacitors.md: every capacitor of the undrawn leaves (line, value, kind, largest voltage
  across it, area, the row that needs it) and the floor plan estimate of the strip beside
  tia_core, generated by doc/capacitors.py from one whole sign-off run.
- doc/linearity.md: the long linearity sweep's record, generated by `make linearity`.
- doc/failures.md: each design failure met so far, its cause and fix.
- doc/design_review.rst: each design-review finding, its fix and the test or run that covers it.
- doc/crossings.md: the corner crossings' record, generated by `make crossings`.
- signoff/pending: what is not met or not built yet, with its reason; CI prints it.

The channel has no logic. The specification's logic fault belongs to the ring controller, which
is later work.
