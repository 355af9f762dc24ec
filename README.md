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

RESULTS_TABLE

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
