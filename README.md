# jolrange_tia: receive channel of a forward-looking IVUS chip (IHP SG13G2)

jolrange_tia is one receive channel of a forward-looking intravascular ultrasound ring on IHP
SG13G2: a shunt-feedback transimpedance amplifier of 1 Mohm at 15 MHz over the 10 to 20 MHz
imaging band, sitting under one 70 um x 140 um CMUT element. Its feedback resistance is a
long-channel triode sg13_hv NMOS (8 series instances of 0.3 um x 5 um) whose gate is held by a
replica loop against a zero-TC on-chip reference, so the transimpedance is untrimmed over
process, 3.0 to 3.6 V and 0 to 70 C. The line's distributed gate (about 55 fF) is driven at
about half the output swing by a capacitive divider, which flattens the feedback and
linearises the triode law. Supply 3.0 to 3.6 V; power-down from 1.2 V logic.

```
   element bias (bench)                                   vctrl (held by the replica loop)
        |                              +------------------------------------------+
      150 fF      +-- RF: 8 x sg13_hv NMOS 0.3/5 um, gate divider (alpha ~0.54) --+--+
 i_el -->||       |                                                           |      |
 ---------+-- in -+--> tia_cs: lv NMOS in, hv NMOS cascode, hv PMOS cascode --xo--> tia_sf --+-- fb
          |       |    load, RL and Cx set gain and pole                             |       |
        350 fF    |                                                                   |   tia_buf --> out (2 pF)
          |     (in held in power-down)                                               |
         vss   tia_replica: replica pair of RF's line, rhigh+rppd reference, 5T OTA on level-
               shift followers, vctrl filter, power-down hold  ----> vctrl
  iref (20 uA) --> tia_bias: mirrors, filtered gate lines, wake bypass, power-down, vhold
  pd (1.2 V)  ---> tia_bias, tia_cs, tia_replica
```

Ports of `tia_channel`: `in out iref pd vdd vss`. Leaves, one a file in circuits/: tia_cs,
tia_sf, tia_rf, tia_replica, tia_bias, tia_buf; circuits/tia_channel.spice joins them.

## Results

Rows of the specification (locked) and of the project (stress, wake after an active spell,
reference, saturation), from the sign-off run of 2026-12-22 23:11, schematic:

| row | limit | at tt | worst (where) | status | source |
|---|---|---|---|---|---|
| function_typical | 0.75 to 1.3 Mohm | 0.9668 | 0.9668 (tt) | met | schematic, signoff run of 2026-12-22 23:11 |
| function | 0.75 to 1.3 Mohm | 0.9668 | 0.8534 (ff_hot) | met | schematic, signoff run of 2026-12-22 23:11 |
| transimpedance | 0.75 to 1.3 Mohm | - | 1.046 (tt sample 7) | met | schematic, signoff run of 2026-12-22 23:11 |
| bandwidth | >= 18 MHz | - | 25.54 (tt sample 7) | met | schematic, signoff run of 2026-12-22 23:11 |
| peaking | <= 2 dB | 0.6616 | 0.6616 (tt) | met | schematic, signoff run of 2026-12-22 23:11 |
| tia_loop_stability | >= 45 deg | 67.96 | 67.96 (tt) | met | schematic, signoff run of 2026-12-22 23:11 |
| replica_loop_stability | >= 50 deg | 89.16 | 73.59 (ss_cold) | met | schematic, signoff run of 2026-12-22 23:11 |
| noise | <= 300 fA/rtHz | 184 | 203.6 (ff_hot) | met | schematic, signoff run of 2026-12-22 23:11 |
| noise_stretch | <= 200 fA/rtHz | 184 | 203.6 (ff_hot) | stretch (gates nothing) | schematic, signoff run of 2026-12-22 23:11 |
| compression | >= 400 nA pp | 1302 | 899.7 (ss_hot) | met | schematic, signoff run of 2026-12-22 23:11 |
| thd_stretch | <= -40 dBc | -42.72 | -32.09 (ss_cold) | stretch (gates nothing) | schematic, signoff run of 2026-12-22 23:11 |
| dynamic_range | >= 40 dB | - | - () | pending | none, signoff run of 2026-12-22 23:11 |
| model_agreement | <= 1.5 dB | - | - () | pending | none, signoff run of 2026-12-22 23:11 |
| supply_active | <= 4.5 mA | 3.31 | 3.31 (tt) | met | schematic, signoff run of 2026-12-22 23:11 |
| supply_powerdown | <= 5 uA | 0.7374 | 1.136 (ff_hot) | met | schematic, signoff run of 2026-12-22 23:11 |
| wake | <= 2 us | 0.9333 | 1.4 (ss_cold) | met | schematic, signoff run of 2026-12-22 23:11 |
| stress_hv | <= 3.3 V | 3.308 | 3.61 (ff_hot) | pending | schematic, signoff run of 2026-12-22 23:11 |
| stress_lv | <= 1.32 V | 1.2 | 1.32 (ff_cold) | met | schematic, signoff run of 2026-12-22 23:11 |
| wake_after_active | <= 2 us | 0.8 | 1.067 (ss_cold) | met | schematic, signoff run of 2026-12-22 23:11 |
| reference_tc | -300 to 300 ppm/K | -12.07 | 16.3 (ff_cold) | met | schematic, signoff run of 2026-12-22 23:11 |
| reference_tc_applied | <= -1500 ppm/K | -2266 | -2266 (ff_cold) | met | schematic, signoff run of 2026-12-22 23:11 |
| saturation | >= 0 mV | 378.7 | 187 (ss_hot) | met | schematic, signoff run of 2026-12-22 23:11 |

The table is written by docs/results_table.py from that run's figures (build/signoff/tia/spec/
values.csv); "at tt" is the nominal typical corner, "worst" the worst over the five corners and,
for transimpedance and bandwidth, over the 20 fixed-seed mismatch samples, which signoff runs
at the typical corner. The ac bench at the five corners without mismatch, same run (schematic):

| corner | vctrl (V) | Zt at 15 MHz (Mohm) | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|
| tt | 2.324 | 0.972 | 28.2 | 0.66 |
| ss_cold | 2.317 | 1.032 | 26.4 | 0.58 |
| ss_hot | 2.522 | 0.982 | 22.2 | 0.51 |
| ff_cold | 2.174 | 0.858 | 31.1 | 0.64 |
| ff_hot | 2.425 | 0.860 | 27.6 | 0.66 |

Largest noise contributors at 15 MHz at tt (noise bench, measure/noise_top.py, same run): the
feedback line about 161 fA/rtHz, the input device about 69, the PMOS load about 44 (total 184).

Figures are from ngspice 45 on the kit's models, transistor-level schematic with estimated wire
loads; no block is drawn yet, so rows the specification holds to the extracted core are met on
the schematic only, and the model's rows wait for the model. What is not met, or not built, is
in signoff/pending, which CI prints.

## Commands

- Run the channel's benches: `make sim BENCH=ac CORNER=tt` runs one bench at one corner
  (benches: function, ac, tia_loop, replica_loop, noise, linearity, supply, wake, wake_long,
  stress, reference, saturation; corners: tt, ss_cold, ss_hot, ff_cold, ff_hot);
  `make signoff` runs every bench at every corner and judges them.
- Run the tests: `make check` (pytest of the measurement scripts and the table builder, then
  `signoff run` on each configuration in signoff/). `make test` runs pytest alone.
- `make tables` builds the gm/ID tables under build/tables/ that the sizes cite.

The project needs the machine's tools: ngspice 45, the IHP SG13G2 kit under PDK_ROOT, Python 3
with numpy (and pytest for the tests), and `signoff`, the project's sign-off command. Only a run
of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed stands in signoff/pending.

## Documents

- docs/failures.md: each design failure met so far, its cause and fix.
- docs/review.md: each design-review finding and the test or run that covers it.
- The architecture and specification are the project's planning documents (not in this
  repository); limits are locked in signoff/tia.limits.toml and signoff/corners.toml.
