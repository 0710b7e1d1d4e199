# Step 11: the CMFB reference with margin

The row cm_error_mc holds the mean ± 3σ of cmc - vbn_ref over the trim bench's 40 seeds within ±10 mV. With four units per replica device it read -9.46 mV at ss, and 1000 seeds gave a true 3σ of 9.55 mV there, so any netlist that draws the devices afresh would have missed the row about one time in three. We resized the devices that set cmc - vbn_ref at the same currents, and found the part of the spread that the sizing's prediction left out.

## What the prediction left out

The kit's mismatch models (sg13g2_moshv_mod_mismatch.lib) draw a threshold and a current factor scaled by 1/sqrt(m W L), and also one W and one L for the whole instance, 3 nm each, whatever its m. The prediction held the first two only. To see each device's share directly, benches/xbudget.py moves each of the four parameters of each device by one σ on nominal models, as the kit's models would draw it, and records the shift of cmc - vbn_ref at the trim bench's operating point. On the design of the commit before, the root sum of squares of those shifts was 2.835, 2.927 and 2.746 mV at tt, ss and ff, against σ of 2.90, 2.99 and 2.81 mV over 1000 seeds, and the W and L draws alone gave 0.40 and 0.90 mV at tt. The replica M4's one L gave 0.75 mV at ss, more than half of its 1.29 mV.

The sizing report now lists each instance's share. A current error is the instance's share of its branch current times its relative error, referred to the sinks' gate through their gm/ID, and a sink's share is its gate-voltage error. The L term is weighed by d ln(ID) / d ln(L) at the device's VGS from the tables (1.10 to 1.12 for the 2 µm PMOS, 0.96 for the 4 µm NMOS). On the design of the commit before it gives 2.83, 2.90 and 2.78 mV, 2.4%, 3.0% and 1.2% under the 1000-seed σ, where the old prediction (2.66, 2.69 and 2.65 mV) was 8% to 10% under. The prediction of the untrimmed offset now takes the same instance error: 0.76, 0.77 and 0.75 mV at tt, ss and ff against 0.78, 0.78 and 0.79 mV over 400 seeds, where it gave 0.71, 0.71 and 0.70 mV. σ of the DAC's MSB step is summed unit by unit and still holds each unit's threshold and current factor only.

## The resizing

At the commit before, at ss, the variance was shared as follows (the before column of the table below): the replica tail 44%, the replica M4 19%, the replica M10 15%, the tail 12%, and M4, M5, M10 and M11 together 10%. Every current term reaches cmc through the sinks' gm/ID, and the tail terms come from bias units at L = 2 µm. So:

- the NMOS bias units (the tail M3, the replica tail, the ibias diode, the vbp and vcp pulls and the DAC's reference sink) went from L = 2 µm to 4 µm at the same gm/ID of 8, which halves their current error;
- the sinks M10, M11 and the replica M10 went from gm/ID 5 to 8 at L = 4 µm, which divides every current term by 1.6 and gives the replica M10 three times its area.

Both are now the same unit, 8.66u/4u at 5 µA. No current changed. The replica M4 (XMR4) is now the largest share. Shrinking it would need a longer L for M4 and M5 as well, which loads the folding nodes, and the margin below did not call for it.

| Instance, share of σ(cmc - vbn_ref) at ss | before, mV | after, mV | after, xbudget, mV |
|---|---|---|---|
| XMR4, replica M4 | 1.249 | 0.772 | 0.785 |
| XMR3, replica tail | 1.920 | 0.578 | 0.582 |
| XMR10, replica M10 | 1.130 | 0.607 | 0.613 |
| XM3, tail | 1.001 | 0.303 | 0.305 |
| XM4 and XM5, each | 0.514 | 0.318 | 0.322 |
| XM10 and XM11, each | 0.414 | 0.218 | 0.220 |
| XMRD, replica DAC share | 0.066 | 0.041 | 0.041 |
| root sum of squares | 2.899 | 1.300 | 1.316 (every device) |

The before and after columns are the sizing report of this step's code on the two designs, and the last column is `signoff sim signoff/fdota.toml xbudget --schematic` on this step's schematic. `make crosscheck` compares every share at tt, ss and ff within 20% and the sums within 10%; they agree within 2.4%.

## Over mismatch

| | tt | ss | ff |
|---|---|---|---|
| σ before, over 1000 seeds, mV | 2.90 | 2.99 | 2.81 |
| σ over 400 seeds, after, mV | 1.28 | 1.31 | 1.27 |
| σ predicted by the sizing, after, mV | 1.27 | 1.30 | 1.26 |
| mean, after, mV | -0.38 | -0.39 | -0.38 |
| mean - 3σ, after, mV | -4.22 | -4.31 | -4.19 |
| mean + 3σ, after, mV | +3.46 | +3.54 | +3.42 |
| the row's 40 seeds, mean ± 3σ at worst, before, mV | -9.21 | -9.46 | -8.98 |
| the row's 40 seeds, mean ± 3σ at worst, after, mV | -4.36 | -4.44 | -4.34 |
| the row's 40 seeds, σ, after, mV | 1.37 | 1.40 | 1.37 |

The 400-seed figures are `make trim-mc SEEDS=400` (doc/trim_mc.md), which took 9.5 to 11.7 minutes on 8 cores beside other work. The 40-seed figures after are `signoff run signoff/fdota.toml --only spec` on this step's schematic, and those before are doc/trim_seeds.csv of the commit before, the same seeds on that schematic.

## The other rows

| Row | Before | After |
|---|---|---|
| dc_gain | 80.4 dB (ss) | 81.0 dB (ss) |
| ugf | 35.7 MHz (ss) | 35.7 MHz (ss) |
| pm_diff | 78.8 deg (ff) | 78.6 deg (ff) |
| pm_cm | 84.2 deg (ss) | 80.7 deg (ss) |
| supply_current | 263.7 µA (ff) | 254.2 µA (ff) |
| trimmed_offset | 1 at every corner | 1 at every corner |
| cm_error | 3.63 mV (ff, end of phi1) | 3.86 mV (ff, end of phi1) |
| dac_dnl | -0.0022 to +0.0013 LSB | -0.0020 to +0.0011 LSB |
| swing, stretch | 3.42 Vpp (ss) | 3.44 Vpp (ss) |
| noise_10k, stretch | 26.7 nV/√Hz (ss) | 26.2 nV/√Hz (ss) |
| slew, stretch | 22.4 V/µs (ss) | 22.6 V/µs (ss) |

Both columns are `signoff run signoff/fdota.toml --only spec` on the schematic. The supply current fell by 9.5 µA at ff with no current changed in the design. The pulls and the DAC's reference sink work at 2 V or more of VDS against the ibias diode's 0.8 V, and at L = 2 µm their output conductance showed: at ff the vbp pull carried 10.74 µA for its 10 µA and the reference sink 2.30 µA for its 2 µA, and at 4 µm they carry 10.35 and 2.02 µA (an .op of the trim bench's configuration at code 16 on nominal devices, on both schematics). M4, M5 and the PMOS replicas mirror the vbp pull, so its excess showed in the supply. For the same reason the DAC's mean step fell from 0.311 to 0.285 mV at tt, now 5% under the sizing's 0.300 mV, and the trim range and residual still hold (all 400 seeds trimmed at every corner). The sinks' gates put about three times the capacitance on cmc, which lowered pm_cm by 3.5 degrees and raised the phase-1 error of the step bench by 0.2 to 0.5 mV, because more of the switches' charge now stays on the cmc side. The NMOS cascode source pole fell from 777 to 347 MHz at tt in the sizing report, still ten times the UGF.

## The servos

cmc fell from about 1.03 V to 0.81 V at tt (0.80 to 0.83 V over the corners), because the wider sinks need less gate voltage. The servo of the trim, dac and noise benches, at a tenth of the op bench's gain, was centred at 1 V and then left the output common mode 0.48 mV below its aim, so tests/benches.rs saw a servo aimed 10.3 mV above vcm pass the 10 mV guard. It is now centred at 0.8 V. Over the row's 40 seeds this moved cm_error_mc from -4.4390 to -4.4406 mV at ss, and the 400-seed run above, made again with the new centre, moved by at most 0.01 mV in its printed figures.

## Headroom

| VDS - VDS,sat, V (VGS - VDS,sat for a diode) | tt | ss | ff | .op at tt, ss, ff |
|---|---|---|---|---|
| M10 and M11 | 0.201 | 0.231 | 0.178 | 0.238, 0.258, 0.216 |
| XMR10, replica M10 | 0.201 | 0.231 | 0.178 | 0.222, 0.244, 0.198 |
| M3, tail | 0.620 | 0.452 | 0.793 | 0.614, 0.459, 0.776 |
| XMR3, replica tail | 0.620 | 0.452 | 0.793 | 0.614, 0.459, 0.776 |
| XMB0, ibias diode | 0.584 | 0.573 | 0.592 | |
| XMB1, vbp pull | 2.054 | 1.698 | 2.415 | |
| XMB3, vcp pull | 1.665 | 1.251 | 2.084 | |
| XMB6, vcn diode | 0.775 | 0.804 | 0.747 | |
| XMDN, DAC reference sink | 2.327 | 2.014 | 2.642 | |

The first three columns are the sizing report's, from the tables. Each resized device keeps 0.178 V or more, and the report's headroom condition (every device row at least 0.1 V at every corner) is met. The tail's VDS now takes the input pair's threshold rise over its source-bulk voltage, 0.2 V from the .op at tt, as the cascode rows do; without it the report gave 0.82 V against 0.61 V in the .op. The last column is benches/xcheck.sp through `signoff sim --schematic` at each corner, and `make crosscheck` holds the tt values of M10, XMR10, M3 and XMR3 within 50 mV of the report.

## Area

| | Before | After |
|---|---|---|
| XMR3 gate, µm² | 32.7 | 138.6 |
| XMR10 gate, µm² | 42.6 | 138.6 |
| M3, M10, M11, XMB0, XMB1 and XMB3 gate, µm² | 350 | 1316 |
| sink array, groups 8:8:4, drawn, µm² | 1675 (45.96 by 36.44) | 2570 (56.52 by 45.47) |
| bias array, groups 16:2:2:2:4, drawn, µm² | 1765 (48.28 by 36.56) | 3533 (70.28 by 50.27) |

The drawn areas are `pattern-tiler mirror --dev sg13_hv_nmos --ratio 8:8:4` and `--ratio 16:2:2:2:4` with each unit, a stand-in for sink_n and bias_n, whose own cells are not drawn yet. Together they add about 2660 µm² to the block, against the 40000 µm² of the area row.

## CI

A clean clone of 6cc01a7 with an empty HOME passed .ci/run with SIGNOFF OPEN on two cores (`taskset -c 0,1`) in 2144 s, with nothing else running on the machine.

| Stage | Two cores, s | Step 10, two cores, s |
|---|---|---|
| install | 1 | 2 |
| cells | 134 | 162 |
| cargo-test | 303 | 368 |
| check | 43 | 55 |
| antenna | 31 | 35 |
| crosscheck | 101 | 94 |
| step | 183 | 184 |
| signoff | 1348 (spec 504, faults 842) | 1042 |
| total | 2144 | 1943 |

xbudget adds about 21 s to the cross-check, three corners of 7 s each. The signoff stage grew by 306 s against step 10's run, whose split into spec and faults was not recorded. At step 9 they were 431 s and 689 s, so since then spec grew by about 70 s and faults by about 150 s. This step added no bench or fault to either, and we have not looked for the cause. The run stays under the 45 minutes that the plan allows on two cores.

## Still open

The row after extraction comes with the layout, and a redraw of the 40 seeds there is what this margin is for. XMR4 is the largest share left. xbudget checks that an alter reached its device only through the replica M10's threshold, which must move cmc - vbn_ref by -0.9 to -1.1 times itself; an alter of factuo, W or L that ngspice accepted and ignored would read as a share near zero.
