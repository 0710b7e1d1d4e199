# Step 9: the DAC transfer and the CMFB reference over mismatch

The planted MSB fault leaves trimmed_offset passing, because a DAC with its MSB group at 8 units still covers ±11.5 steps, beyond every seed. The DAC's own transfer is therefore measured on nominal devices by a new bench, and the spread of cmc - vbn_ref over mismatch, which the step bench cannot see, is held by the row cm_error_mc. That row missed with the first replica, so the replica grew.

## DAC transfer

benches/dac.sp runs one .op at each code from 0 to 31 in unity-gain feedback with the trim bench's servo on cmc, and prints the mean step and the DNL of each of the 31 steps. signoff judges every value against ±0.5 LSB (row dac_dnl).

| Figure, schematic | tt | ss | ff |
|---|---|---|---|
| dac.step_mv, mV | 0.3113 | 0.3562 | 0.2691 |
| dac.dnl_lsb, least | -0.0018 | -0.0022 | -0.0015 |
| dac.dnl_lsb, greatest | +0.0013 | +0.0013 | +0.0012 |
| σ of the MSB step predicted by the sizing, LSB | 0.105 | 0.090 | 0.127 |

The figures are those of `signoff run signoff/fdota.toml --only spec` on commit 1b0db4f. The DNL is symmetric about the middle code, so signoff's table holds 15 distinct values at each corner although the bench prints 31. The nominal DNL is far smaller than the 0.1 LSB that the plan estimated, because that estimate is the spread over mismatch, which this bench does not run.

With tests/faults/msb_half_units.patch applied to a copy of the project, the same bench printed the following (`make views`, then `signoff sim signoff/fdota.toml dac --schematic`, one unit per replica device at the time):

| | tt | ss | ff | By hand |
|---|---|---|---|---|
| DNL of the step from 15 to 16, LSB | -10.432 | -10.432 | -10.432 | -14 × 31/46 - 1 = -10.435 |
| DNL of every other step, LSB | +0.347 to +0.349 | +0.347 to +0.349 | +0.347 to +0.349 | 2 × 31/46 - 1 = +0.348 |
| dac.step_mv, mV | 0.2309 | 0.2642 | 0.1996 | 23/31 of the sound step |

The faulty DAC has 23 units, so codes 0 and 31 lie 46 unit steps apart and the step from 15 to 16 is 16 - 30 = -14. signoff's faults check holds the new entry msb_half_units_dnl failing dac_dnl on the schematic, while msb_half_units stays open against trimmed_offset.

`make crosscheck-servo` compares dac.step_mv at tt with 2 Iu / gm1 from the .op of xtrim: 0.3113 mV against 0.3111 mV (Iu 0.137 µA, gm1 881 µS). The comparison allows 20%, which still catches a factor of two or a step of the wrong sign.

## cmc - vbn_ref over mismatch

In steady state the switched-capacitor loop puts the output common mode at vcm + (cmc - vbn_ref). The trim bench prints cmc - vbn_ref at the code that it keeps, and the row cm_error_mc asks for its mean ± 3σ over the 40 seeds to lie within ±10 mV at tt, ss and ff. The first replica ran one unit of M4, M6, M8 and M10 at 10 - 5 + 0.25 µA.

| Replica, units per device | Mean ± 3σ at worst, mV | Mean at tt, ss, ff, mV | σ at tt, ss, ff, mV | σ predicted, mV | Supply predicted at tt, µA |
|---|---|---|---|---|---|
| 1 | -15.98 (ss) | -0.33, -0.35, -0.31 | 5.11, 5.21, 5.01 | 4.91, 4.96, 4.88 | 216.1 |
| 2 | -12.06 (ss) | -0.38, -0.40, -0.37 | 3.80, 3.89, 3.72 | 3.57, 3.61, 3.55 | 226.4 |
| 4 | -9.46 (ss) | -0.42, -0.43, -0.40 | 2.93, 3.01, 2.86 | 2.66, 2.69, 2.65 | 246.9 |

Each line is `signoff sim signoff/fdota.toml trim --samples 40 --schematic` on the schematic of that replica (`[replica] units` in specs/fdota.toml). The plan's remedy, two units at a quarter of the branch current, was run first and missed at every corner, as the sizing's new prediction had said it would. Four units at half the branch current meet the row with 0.54 mV to spare at ss. The prediction adds the replica's current errors (M4, and the tail share that the replica input device draws) and its M10's threshold against those of both output branches. By hand at one unit the replica tail's share is 3.7 mV of the 4.9 mV, from a 5 µA bias unit at gm/ID 8, and the sizing's figures run 3% to 11% below the samples.

`make trim-mc SEEDS=1000` on the four-unit schematic gives σ of 2.90, 2.99 and 2.81 mV and a mean of -0.57, -0.58 and -0.56 mV at tt, ss and ff (doc/trim_mc.md), so mean - 3σ reaches -9.55 mV at ss over 1000 seeds as well. With one unit the same run had given 5.04, 5.15 and 4.93 mV. The row is met with little margin. If it misses after extraction, the bias units' length (2 µm) is the next step, since at a fixed current the relative current error of a unit falls with L and not with W.

The larger replica moved the other rows as follows (`signoff run signoff/fdota.toml --only spec`):

| Row, worst on the schematic | One unit | Four units |
|---|---|---|
| supply_current | 230.8 µA (ff) | 263.7 µA (ff) |
| cm_error | 4.70 mV (ff, end of phi1) | 3.63 mV (ff, end of phi1) |
| pm_cm | 84.0 deg (ss) | 84.2 deg (ss) |
| dc_gain, ugf, pm_diff, noise_10k | 80.4 dB, 35.7 MHz, 78.8 deg, 26.7 nV/√Hz | unchanged |

trim_dac grew by the replica's DAC share, from 2 to 8 units. Its 55 units now fill 5 rows of 11 with no dummy inside the array, and the cell stays 84.32 µm by 59.54 µm.

With four units the .op of the loop bench, and of the noise bench, found no solution at ff with phi2 held: gmin and source stepping failed, and the transient .op left the output common mode 630 mV from vcm in the loop bench and failed outright in the noise bench. A shunt of 1 TΩ at every node (`.option rshunt`, as the step bench has) lets both converge. It moves dc_gain by 0.0004 dB at ss and the noise by 1e-5 nV/√Hz at tt and ss.

`make crosscheck-step` now also compares the nominal trim bench's cmc - vbn_ref at tt with the step bench's signed error at the end of phi2, where Cs shares its charge with Cc: -0.476 mV against -0.144 to -0.126 mV, within the 3 mV allowed. The end of phi1 adds the charge that the phi2 switches leave on Cc (2.26 to 2.30 mV).

## CI

A clean clone of 876d4cc with an empty HOME passed .ci/run with SIGNOFF OPEN on two cores (`taskset -c 0,1`) in 1879 s, against 1997 s for step 8. `make trim-mc SEEDS=1000` ran on the other six cores at the same time, so the two totals differ by more than this step adds.

| Stage | Two cores, s | Step 8, two cores, s |
|---|---|---|
| install | 2 | 2 |
| cells | 139 | 116 |
| cargo-test | 268 | 258 |
| check | 41 | 38 |
| antenna | 29 | 23 |
| crosscheck | 82 | 58 |
| step | 197 | 200 |
| signoff | 1121 (spec 431, faults 689) | 1302 (spec 519, faults 782) |
| total | 1879 | 1997 |

What this step adds, read from that run: the dac bench runs about 30 s at each corner in spec, the copy of msb_half_units_dnl took 97 s from its patch to its last run, and crosscheck grew by 24 s with the dac bench and the nominal trim run. Together that is about 3 minutes of the two-core time. The run stays under the 45 minutes that the plan allows on two cores.

Still open from this step's rows: dac_dnl and cm_error_mc after extraction, which come with the block's layout, and msb_half_units against trimmed_offset, which stays on signoff/pending with its counts.
