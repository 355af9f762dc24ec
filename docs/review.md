# Design-review findings and what covers them

The founding design review (by reading; three reviewers) raised R1 to R8 and L1 to L6; a second
review by reading raised the cases under "Second review". For each: the test or run that would
fail if it came back, as it stands now, or the part of later work that will cover it. "Row"
means a row of signoff/tia.toml (the locked specification rows included); rows run at the five
corners tt, ss_cold, ss_hot, ff_cold, ff_hot unless the row says otherwise.

| finding | what it is | covered now by | still to come |
|---|---|---|---|
| R1 | RF's distributed gate inside the shunt loop | rows `tia_loop_stability` (tia_loop.pm_deg) and `peaking` (ac.peaking_db) at every corner; the fix differs from the plan: at the kit's 0.3 um minimum width C_G is about 55 fF, where a C_G/6 bridge resonates, so the gate is driven at about 0.54 of the fb swing by a capacitive divider (docs/failures.md 1, 2) | a planted fault that drops the divider's upper capacitor (with the fault entries) |
| R2 | compression limited by the triode ceiling | row `compression` (linearity.ip1db_na); the gate bootstrap cuts the quadratic term (alpha - n/2 instead of -n/2) | the model's exact triode law against the transistors at each corner; the crossing runs |
| R3 | bias-line noise times the mirror ratio | row `noise` (noise.in_fa) with the bench listing its three largest contributors at 15 MHz (measure/noise_top.py); vbp and vbn filtered near 0.1 MHz with a wake bypass | |
| R4 | the OTA's common-mode window | row `replica_loop_stability` (replica_loop.pm_deg); hv PMOS followers lift both sensed nodes into an NMOS-pair OTA; own row `saturation` (benches/saturation.sp): the least V_DS - V_DSAT over the pair, tail, load and followers at every corner | the same at the crossings |
| R5 | the 3.3 V hv rating at a 3.6 V supply | own rows `stress_hv` and `stress_lv` (benches/stress.sp with measure/stress.py: every terminal pair of every device, ramp, power-down and an active spell, at every corner) | `stress_hv` is pending: hv devices still over 3.3 V at ff_hot (signoff/pending) |
| R6 | the replica loop's right-half-plane zero and its wake | rows `replica_loop_stability` and `wake` (wake.settle_us, from a ramp with pd high); a 12 um2 dummy gate on the reference node | the crossing ss/bcs/70 C; the hold of vctrl (second review, case 1) |
| R7 | nodes floating while powered down | row `wake`; `in` is held at vhold (about 0.54 V) by an lv switch while powered down: the wake bench prints in_pd_v | the stress check in power-down at ff_hot |
| R8 | an hv input device costs 2 pF at `in` | rows `noise` and `bandwidth`; the input device is sg13_lv under an hv cascode | the stress check on the input device |
| L1 | the replica's chord error and OTA offset | row `transimpedance` (ac.zt15_mohm) with 20 mismatch samples at every corner; a replica pair at +-0.1 V about the input copy; OTA pair 40 um2 per device | |
| L2 | vctrl highest at hot, low passives, 3.0 V | the ac and function benches print vctrl_v at every corner | the crossing run of the replica bench (ss, bcs, 70 C, 3.0 V) |
| L3 | bandwidth margin at ss_hot | row `bandwidth` (ac.bw_mhz) with mismatch at every corner | |
| L4 | the line raises RF's noise by about 35 % | row `noise`; the contributors list shows RF's share | the model's noise budget with the line |
| L5 | the linearity script must find the first 1 dB move either way | tests/test_measure.py: an expanding series, and expansion-then-compression in both orders | |
| L6 | CI time | CI runs every bench at five corners; linearity is cut to 9 amplitudes of 2 us | full linearity sweeps by the model |

## Second review (cases by reading)

| case | what it is | state |
|---|---|---|
| 1 | wake can pass on a vctrl charge that a long power-down, or power-up with pd high, does not leave | held: the first whole-channel run at tt held vctrl at only 0.42 V after a ramp with pd high (the hold current could not charge the filter). Fixed: vctrl is actively held in power-down at RF's turn-on point (a diode copy of RF's device on the input copy, pd-switched, current independent of the pd level), never on the capacitor alone and never at vdd; fb and xo no longer rise in power-down. Covered by the locked row `wake` (benches/wake.sp: ramp with pd high, release after 20 us of power-down) and the own row `wake_after_active` (benches/wake_long.sp: active, then 40 us of power-down, then release), both at every corner; the held level is printed (vctrl_pd_v). The rating part of the case (leakage towards vdd) is covered by the own row `stress_hv`, pending |
