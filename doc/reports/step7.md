# Step 7: the clocked step bench and the real CMFB

Every small-signal bench holds cmc with a servo, so until this step no run showed whether the switched-capacitor CMFB itself brings the outputs to vcm. benches/step.sp puts fdota in a switched-capacitor integrator on the real clocks with no servo, and prints the output common-mode error after 20 clock periods, the slew of a 2 V charge-transfer step and the integrator's swing. Its first runs found the CMFB's charge injection far beyond the 10 mV of the row cm_error, and the CMFB capacitors and switches were resized.

## The bench

Cs = Cint = 1 pF per side, cload on each output, phi1 and phi2 at 1 MHz with 20 ns between them, and ideal bench switches of 100 Ω. `.ic` starts cmc at 0 V or at vdd with the summing nodes at vcm; the outputs then start near a rail, and each phi2 halves their common-mode error (Cs and Cc are equal). The bench prints |(outp + outn)/2 - vcm| at the end of phi1 (20.48 µs) and at the end of phi2 (20.98 µs) of the 21st period for each start and for codes 0 and 31. At code 16 it then applies +2 V and -2 V of differential input for one period each and prints 60% of each output step over its 20% to 80% time. A current of 100 nA out of one summing node and into the other ramps the output by 0.2 V a period, down for 15 periods and up for 32, and benches/step.py finds the span over which the rise per period stays within 1% of the mid-range rise.

Two things were needed before the operating points converged at every corner:

- With `.ic` holding cmc at 0 V or at vdd, gmin and source stepping failed in three of the four runs at ff, and ngspice named ibias. A shunt of 1 TΩ at every node converged them, but only in the first run when set by `option` in the control section: reset drops it. As `.option rshunt = 1e12` in the netlist it holds for every run. It discharges no capacitor of the bench or the CMFB by more than 3 ppm in a period.
- With a hysteresis of 0.2 V on the bench switches, the ramp at ff stopped at 61.5 µs on "timestep too small". Without hysteresis it runs to the end; Gear integration also ran, and was not kept.

## Charge injection in the CMFB

| Figure, phi1 / phi2, mV | tt | ss | ff |
|---|---|---|---|
| Cc = Cs = 100 fF, switches 1u/0.5u | 50.9 / 16.9 | 33.2 / 9.7 | 72.1 / 25.2 |
| Cc = Cs = 400 fF, switches 0.3u/0.45u | 2.93 / 0.51 | 1.62 / 0.012 | 4.70 / 1.32 |

Worst of the four runs at each phase; the first line is this bench through `signoff sim signoff/fdota.toml step --schematic` on the schematic of the commit before the change, the second on the schematic of this step. The .op of xcheck gives cmc - vbn_ref of -0.47 mV at tt, so the replica does its part, and the error is the channel charge that the switches on cmc leave on Cc when phi2 ends. The loop holds cmc, so that charge moves the outputs by its value over Cc, and the shift stays until the next phi2, where sharing with Cs takes half of it back. Four times the capacitance and devices of a quarter of the channel area gave a factor of 15 to 20. Scratch runs of a draft of the bench at tt showed the two changes apart: 12 mV with the small switches alone and 14 mV with the large capacitors alone, in phi1.

The load per output rose from 3.0 pF to 3.6 pF in the sizing report. After the change, on the schematic at tt, ss and ff:

| Row | Before | After |
|---|---|---|
| ugf, worst | 39.0 MHz (ss) | 35.7 MHz (ss) |
| pm_diff, worst | 77.9 deg (ff) | 78.8 deg (ff) |
| pm_cm, worst | 87.8 deg (ss) | 84.0 deg (ss) |
| dc_gain, supply_current, noise_10k | 80.4 dB, 230.8 µA, 26.7 nV/√Hz | unchanged |
| slew, worst | 27.1 V/µs (ss) | 22.4 V/µs (ss) |

The row's 40 trim seeds, run again on the new schematic (`make trim-seeds`), gave every printed figure unchanged, since the capacitors and switches carry no DC current. doc/trim_mc.md, the 1000-seed run, was made on the schematic before and names it. The noise bench's .op found no solution at ff with phi2 held after the change; its servo is now the trim bench's, a tenth of the gain and centred at 1 V, and it gives the same 26.7 nV/√Hz at ss.

## Figures

`signoff run signoff/fdota.toml`, schematic. cm_error_mv in print order: cmc from 0 V at code 0 (end of phi1, end of phi2), from 0 V at code 31, from vdd at code 0, from vdd at code 31.

| Corner | step.cm_error_mv | step.slew_v_us, rising and falling | step.swing_vpp (edges) |
|---|---|---|---|
| tt | 2.933, 0.511, 2.934, 0.511, 2.896, 0.492, 2.896, 0.492 | 23.09, 23.58 | 4.212 (-2.127 to +2.085) |
| ss | 1.620, 0.008, 1.620, 0.008, 1.612, 0.012, 1.612, 0.012 | 22.44, 23.74 | 3.418 (-1.733 to +1.685) |
| ff | 4.698, 1.318, 4.700, 1.320, 4.653, 1.306, 4.654, 1.306 | 23.87, 23.89 | 5.065 (-2.548 to +2.517) |

The two codes agree within 0.05 mV, so the steered DAC leaves the sink current alone, as row B1 of the design review asked. cm_error is met at every corner on the schematic with 5.3 mV to spare at ff; slew (at least 10 V/µs) and swing (at least 3 Vpp) are met with their least values at ss.

## Over mismatch

The row cm_error sees nominal devices. `signoff sim signoff/fdota.toml step --schematic --samples 10` ran the bench on the first 10 seeds at tt (4 minutes on 6 cores), which are also seeds of the row cm_error_mc, whose trim bench prints cmc - vbn_ref at its .op with the servo.

| Seed | trim.cm_error_mv | step, end of phi2, mV | step, end of phi1, mV |
|---|---|---|---|
| 1 | +10.88 | +11.89 to +11.91 | +14.29 to +14.32 |
| 3 | -5.85 | -4.89 to -4.85 | -2.45 to -2.41 |
| 7 | -7.71 | -6.80 to -6.78 | -4.38 to -4.37 |
| all 10 | -7.71 to +10.88 | trim's value +0.91 to +1.03 | the end of phi2 +2.38 to +2.49 |

At the end of phi2 the clocked loop settles 0.91 mV to 1.03 mV above the trim bench's cmc - vbn_ref in every seed, so the trim bench's figure stands for the real loop over mismatch, and the injection adds about 2.4 mV in phi1 in every seed. Seed 1 is beyond 10 mV at both phases. With σ of cmc - vbn_ref near 5 mV, the replica is what cm_error_mc waits on.

## Checks

`make crosscheck-step`, at tt:

| Check | Result | Expected |
|---|---|---|
| slew, both edges | 23.09 and 23.58 V/µs | Itail / CL = 79.9 µA / 3421 fF = 23.4 V/µs (cload 2000 fF, Cc and Cs 800 fF, Cint in series with the bench's Cs and the 638 fF input gate 621 fF) |
| cm_error, block's vcm +20 mV | 20.66 to 23.09 mV | 20.49 to 22.93 mV |
| cm_error, block's vcm -20 mV | 17.20 to 19.67 mV | 17.07 to 19.51 mV |

The outputs sit above vcm, so the printed error grows by 20.17 mV with the shift of that sign. The 0.17 mV beyond 20 mV is the replica's input device, whose gate is the block's vcm.

The planted fault cs_to_vss charges Cs to vss instead of vbn_ref in phi1. On a patched copy the bench put the outputs 0.99 V to 1.07 V above vcm (`signoff sim` on the copy), the shift of about 1 V that row S1 of the design review predicted, and signoff's faults check reports the fault caught by cm_error on the schematic. The slew and swing under the fault fell to 11.1 V/µs and 0.36 Vpp.

tests/step.rs checks benches/step.py on ramps built in the test, tests/step_bench.rs runs the deck on a stand-in transconductor with known common-mode error, current limit and clamp, and tests/crosscheck.rs holds both comparisons to their tolerances on hand-made inputs.

## Still open

- cm_error, slew and swing after extraction, with the layout.
- cm_error_mc: 3σ of cmc - vbn_ref over 40 seeds reaches -16.0 mV at ss; the replica is not scaled up yet.
- The row cm_error sees nominal devices. Over 10 seeds at tt the clocked error reached +14.3 mV in phi1 (seed 1), which the row cm_error_mc covers through the trim bench.

## CI

A clean clone of 6459f8c, with an empty HOME and `taskset -c 0,1`, passed .ci/run in 1482 s, with SIGNOFF OPEN:

| Stage | Two cores, s | Step 6, s |
|---|---|---|
| install | 5 | 4 |
| cells | 130 | 152 |
| cargo-test | 185 | 233 |
| check | 10 | 16 |
| antenna | 8 | 11 |
| crosscheck | 45 | 60 |
| step | 189 | - |
| signoff | 910 (spec 407, faults 502) | 854 (spec 290, faults 564) |
| total | 1482 | 1330 |

The step stage runs xcheck and the step bench at three shifts of vcm. In signoff the bench adds three corner runs to spec and three more under cs_to_vss to faults.
