# Step 6: trim calibration on the schematic

The calibration routine of the readout is now a bench, benches/trim.sp, and the row trimmed_offset runs it at 40 fixed seeds at tt, ss and ff on the fdota schematic. Every seed trims to within vos_max at every corner. The planted fault msb_half_units is not caught by that row, as the design review expected, and stays on signoff/pending with its count.

## The search

In unity-gain feedback with the inputs at vcm, v(outp) - v(outn) is the input-referred offset. Codes 15 and 16 lie one unit pair either side of zero injection: their mean is the untrimmed offset and their difference one trim step. The search sets trim[4] to trim[0] in turn with one .op each and clears a bit whose trial leaves the output above zero. Code 16 serves both as the second point of the offset and as the first trial. The search ends on the last code below zero, so codes c and c + 1 are compared and the one nearer zero is kept. One of the two is always the last trial, so a sample takes seven .op runs, about 6 s on one core.

The trim bits are driven by VCVS gains that `alter` sets, with no reset, so each sample keeps its mismatch through the search. An .op that fails leaves no output, and the bench stops with an error rather than reading the previous point.

The first run of `make trim-mc SEEDS=1000` stopped on 8 of its 3000 samples (seed 729 at tt, seeds 271, 330, 331, 459, 468, 783 and 895 at ff), where one .op found no solution through gmin and source stepping, and ngspice named ibias as the node in trouble. A `.nodeset` of both outputs at vdd/2 let those eight converge, but the next run lost nine other seeds at ff, one of them (659) to an operating point 732 mV off vcm that the servo guard stopped. A `.nodeset` of ibias at 0.8 V rescued all seventeen, yet put seed 5 at ff, one of the row's own 40, on an operating point 680 mV off vcm. The likely cause is the servo: at a gain of 3000 its tanh saturates about 1 mV from its aim, so an .op that starts far off sees a flat servo. At a gain of 300, with its output centred at 1 V where cmc sits at every corner, all eighteen seeds converge with no start point, and on seed 1 at tt, ss and ff the trimmed offset moves by at most 0.04 µV against the full-gain servo. The bench keeps that servo, and the run below is the one made with it.

## Mismatch at 40 seeds

From `make trim-seeds` (doc/trim_seeds.csv), which runs `signoff sim signoff/fdota.toml trim --samples 40 --schematic`:

| Figure | tt | ss | ff |
|---|---|---|---|
| yield (trim_ok = 1) | 1.000 | 1.000 | 1.000 |
| trim step, mean of the seeds, mV | 0.320 | 0.364 | 0.278 |
| trim step predicted by the sizing, mV | 0.301 | 0.354 | 0.249 |
| σ of the untrimmed offset, mV | 0.75 | 0.75 | 0.75 |
| σ predicted by the sizing, mV | 0.72 | 0.72 | 0.71 |
| worst |vos| after trim, mV | 0.170 | 0.183 | 0.162 |
| σ of the 15 to 16 step, mV | 0.034 | 0.034 | 0.035 |
| σ of cmc - vbn_ref, mV | 5.11 | 5.21 | 5.01 |

The step comes out 3% to 12% above the prediction because the unit current is. At the tt .op the DAC reference sink XMDN carries 2.19 µA against its design 2.00 µA, since it sits at 2.53 V of VDS while the ibias diode it copies sits at 0.82 V, and the units copy that current (0.137 µA each). gm1 is 881 µS against the sizing's 833 µS, which takes back part of it. σ of the MSB step is 0.034 mV against the 0.032 mV the sizing predicts. The untrimmed offset spans -1.45 mV to +1.99 mV, well inside the ±15.5 steps of the DAC (±4.3 mV at ff).

cmc - vbn_ref, the output common-mode error that the switched-capacitor loop settles to, has σ of about 5 mV, as the design review estimated, so the project's own row cm_error_mc (3σ within ±10 mV) is missed at every corner (-16.0 mV at ss). The replica that makes vbn_ref is not scaled up in this step.

## Mismatch at 1000 seeds

From `make trim-mc SEEDS=1000` (doc/trim_mc.md, 35 minutes on 8 cores), with the same bench:

| Figure | tt | ss | ff |
|---|---|---|---|
| yield (trim_ok = 1) | 1.000 | 1.000 | 1.000 |
| σ of the untrimmed offset, mV | 0.774 | 0.775 | 0.779 |
| least and greatest untrimmed offset, mV | -2.13 to +2.32 | -2.12 to +2.40 | -2.13 to +2.42 |
| σ after trim, mV | 0.090 | 0.104 | 0.076 |
| worst |vos| after trim, mV | 0.190 | 0.214 | 0.162 |
| trim step, mean, mV | 0.312 | 0.357 | 0.270 |
| σ of cmc - vbn_ref, mV | 5.04 | 5.15 | 4.93 |
| seeds beyond 11.5 steps + vos_max (MSB at 8 units) | 0 | 0 | 0 |

σ of the untrimmed offset is 7% to 10% above the sizing's prediction. The widest offset, 2.42 mV at ff, is 9.0 steps, so the range of ±15.5 steps is never approached and the worst residual stays below half of vos_max.

## Checks of the bench

`make crosscheck` runs benches/xtrim.sp at tt, which reads gm1 and the unit current by name, and then the trim bench with an offset source in series with inp:

| Case | Result | Expected |
|---|---|---|
| step from code 16 to 17 | 0.3111 mV | 2 Iu / gm1 = 2 × 0.13705 µA / 880.9 µS = 0.3111 mV |
| +2.0 mV | code 9, -0.022 mV | code 9 by hand, at most 0.206 mV |
| -2.0 mV | code 22, +0.023 mV | code 22 by hand |
| 16.5 steps (5.13 mV) | code 0, +0.309 mV, trim_ok 1 | code 0, one step, and one step is below vos_max |
| end codes 0.05 mV inside vos_max | codes 0 and 31, ±0.450 mV, trim_ok 1 | |
| end codes 0.05 mV past vos_max | codes 0 and 31, ±0.550 mV, trim_ok 0 | |

An offset of 16.5 steps lies one step past the DAC's range, but one step (0.31 mV) is less than vos_max, so trim_ok is 1 there. The case that gives trim_ok = 0 is an offset vos_max past the end codes, and the check places it 0.05 mV either side of that edge.

## The msb_half_units fault

tests/faults/msb_half_units.patch makes `Sizes::bit_units` give the MSB 8 units, which the schematic and trim_dac's arguments both read. signoff's faults check reruns the 120 samples on that schematic. The step from code 15 to 16 then goes back by 2.16 mV at tt (7 steps, as the plan's hand calculation gives), but each half of the code range still covers it, and the DAC covers 11.5 steps either way: 4.18, 4.69 and 3.69 mV with vos_max at tt, ss and ff. No seed lies beyond 1.99 mV, so trim_ok stays 1 in all 120 samples and the fault is not caught. The design is not changed to catch it. The dac bench of a later step is the test that sees the fault through the DNL of the 15 to 16 step.

## CI

.ci/run on a clean clone of commit e24350b with `taskset -c 0,1` and an empty HOME passed in 1330 s (22 minutes), against 507 s for step 5:

| Stage | Seconds |
|---|---|
| install | 4 |
| cells | 152 |
| cargo-test | 233 |
| check | 16 |
| antenna | 11 |
| crosscheck | 60 |
| signoff | 854 |

Within signoff, spec took 290 s, most of it the 120 samples of trimmed_offset at about 6 s each on one core, and faults took 564 s, most of it the msb_half_units copy, which rebuilds the tool and the cells and reruns the 120 samples. crosscheck grew by 24 s with xtrim and the seven trim runs at tt, and cargo-test by 41 s with the stand-in and script tests. The run stays within the 45 minutes that the plan allows on two cores.
