# Step 4: the common-mode loop and noise benches

The two small-signal benches left over from step 3 now run on the fdota schematic at tt, ss and ff. cmloop measures the margin of the switched-capacitor common-mode loop, and noise the input noise at 10 kHz. The noise bench showed the stretch row missed at tt and ss with the pair of step 3, so the input pair was doubled to m = 32 a side. Every row measured so far is met on the schematic, and the stretch row noise_10k is too. The rows stay on signoff/pending until the block is laid out.

## cmloop

The common-mode loop runs from the gates of M10 and M11 through the output branches to outp and outn, and back through Cc (and Cs in phi2) to cmc. benches/cmloop.py breaks it at the gates. It moves the gate of every MOS device on cmc, or on a piece cmc__N of an extracted net, to a new net cmc_gate and makes cmc and cmc_gate two more ports of fdota. benches/cmloop.sp puts a Tian probe between the two and the servo on the capacitor side, so the .op is the one of the other benches. The edit refuses the netlist unless the moved gates add up to M10 plus M11 of views/fdota.spice within 0.1%. A width one finger short, a missing cmc, a garbled line and a subcircuit instance on cmc each stop it (tests/cmloop.rs).

Two things had to be mended before the bench ran at every corner:
- At ff with phi2 held, the .op failed to converge, with every node at nan after gmin and source stepping. A .nodeset of 1 V on cmc and cmc_gate, near the 0.98 V at which the sinks' gates settle at ff, lets it converge. At ss, where the .op converged without it, both UGFs came out the same with and without it (3.637 and 5.400 MHz).
- The loop phase is unwrapped from 1 Hz. Below 1 kHz the servo's path through 1 GH turns it through a full circle (180° at 10 Hz and 360° at 1 kHz at tt), so the first run printed margins near 449°. The crossing phase is now wrapped to ±180° first.

| Figure | tt | ss | ff |
|---|---|---|---|
| cmloop UGF, phi1 held, MHz | 3.72 | 3.45 | 3.99 |
| cmloop UGF, phi2 held, MHz | 5.63 | 5.13 | 6.17 |
| cmloop phase margin, deg (both phases) | 87.8 to 89.3 | 87.8 to 89.4 | 87.8 to 89.2 |

The loop is slow against the differential one because cmc drives the gates of M10 and M11 (545 fF at tt, from the .op of the xcheck deck) through 200 fF of Cc, or 400 fF in phi2. By hand, gm of one sink (211 µS) times Cc / (Cc + Cgate) over 2π times about 2.2 pF per output (2.3 pF in phi2, where Cs loads it too) gives 4.1 MHz in phi1 and 6.1 MHz in phi2, against 3.72 and 5.63 MHz simulated. The second comparison in `make crosscheck` uses a simulation instead: benches/xcmstep.sp steps 0.5 µA into both outputs of the closed loop, and the output common mode settles with τ = 1/(2π UGF). It gives 3.86 and 5.90 MHz, within 5% of cmloop, and no overshoot, as a two-pole loop of 88° has none.

## noise

benches/noise.sp drives .noise from a source in the inn feedback path, so the gain to v(outp,outn) is close to one and inoise_spectrum is the amplifier's differential input noise. ngspice's meas does not read noise spectra, so the analysis runs at 10 kHz alone.

| Pair, each side | tt | ss | ff |
|---|---|---|---|
| 8u/1u, m = 16, nV/√Hz | 30.47 | 35.49 | 25.14 |
| 8u/1u, m = 32, nV/√Hz | 22.69 | 26.67 | 18.40 |

With m = 16 the bench agreed with the sizing report's estimate (30.6, 35.7 and 25.1 nV/√Hz) and missed the 30 nV/√Hz of the stretch row at tt and ss. The pair's flicker noise was about two thirds of the power, so we doubled the pair's gate area. Its gm/ID rose from 17.3 to 20.8 /V at tt, which also lowers the weight of M4 and M10 in the input noise. `make crosscheck` compares the bench with an estimate from gm of M1, M4 and M10 in the .op and the tables' flicker and white noise at each device's operating point (the sizing report's noise table). At tt the estimate is 21.5 nV/√Hz of flicker and 7.2 of thermal noise, 22.67 together, against 22.69 simulated.

## What m = 32 changed

| Figure | m = 16, worst corner | m = 32, worst corner | Limit |
|---|---|---|---|
| DC gain, dB | 79.35 (ss) | 80.42 (ss) | at least 60 |
| UGF, MHz | 36.75 (ss) | 38.95 (ss) | at least 20 |
| differential phase margin, deg | 81.4 (ff) | 77.9 (ff) | at least 60 |
| supply current, µA | 229.99 (ff) | 230.83 (ff) | at most 400 |
| common-mode phase margin, deg | 87.7 (ss) | 87.8 (ss) | at least 45 |
| input noise at 10 kHz, nV/√Hz | 35.49 (ss) | 26.67 (ss) | at most 30 (stretch) |

The figures are from `signoff sim signoff/fdota.toml BENCH --schematic` of op, loop, cmloop and noise at the three corners. The folding-node pole falls from 216 to 172 MHz at tt in the sizing report, which costs about 3.5° of differential margin. The sizing code keeps the trim step at 0.3 mV by raising the DAC unit current with gm1. The predicted untrimmed σ falls from 0.98 to 0.72 mV, so the trim range grows from 4.0 to 5.4σ at ff. The msb_half_units fault of the trim step removes the top eight steps of the range, so fewer of its 40 samples will fall in the window that catches it (design review, R6).

## Comparisons

| Check | Compared at tt | Result |
|---|---|---|
| crosscheck noise | noise bench against the estimate from the .op gm, within 20% | 22.69 against 22.67 nV/√Hz |
| crosscheck overshoot | xstep's overshoot (10 mV differential step) against a two-pole loop with loop's phase margin | 0.01% against 0.00% at 78.4° to 79.1° |
| crosscheck cmloop | cmloop's UGF against xcmstep's 1/(2π τ), within 20%, and xcmstep's overshoot against cmloop's margin | −3.8% and −4.7%; 0.05% against 0.00% |
| crosscheck ugf | as in step 3 | gm +5.6%, UGF −7.4%, headroom −18 and −11 mV |

At margins near 80° a two-pole loop does not overshoot, so the overshoot comparisons only show that each margin is above about 76°, where the damping passes one. They would catch a margin half as large, which overshoots by more than 20%. tests/crosscheck.rs shows this on a hand-made loop of 51.8°, whose damping of 0.5 gives 16.3%.

## CI

`taskset -c 0,1 bash .ci/run` on a fresh clone of commit bfda1bd ("Common-mode step bench: cmloop's UGF and phase margin compared with a closed-loop step"), with an empty HOME and a copy of the shared folder beside it, was green in 374 s. Its stage lines were install 1 s, cells 119 s, cargo-test 123 s, check 8 s, crosscheck 35 s (six benches at tt) and signoff 88 s, which now runs op, loop, cmloop and noise at three corners. signoff ended SIGNOFF OPEN with every failing row on signoff/pending.
