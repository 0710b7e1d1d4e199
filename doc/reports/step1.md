# Step 1: pair_in through layout and sign-off

The input pair is built by `make` and signed off by `signoff run signoff/fdota.toml` in CI. The run ends SIGNOFF OPEN. Every item of pair_in passes, and what stays open is listed in signoff/pending.

## Cell

| Figure | Value | Run |
|---|---|---|
| Size | 25.00 µm by 14.87 µm, 371.75 µm² | signoff lvs figure pair_in.area_um2 |
| Units | 8 of 8u/1u in ABBA ABBA order, one dummy at each end | placement.json |
| Wiring capacitance | 28.6 fF | signoff pex figure pair_in.wiring_fF |
| DRC | no violation, 20 s | signoff drc in the two-core CI run below |
| LVS | 3 devices and 6 ports match, 1 s | same run |

## Build and CI times

| Run | Wall time |
|---|---|
| pair_in with an empty leaf cache (one PCell drawn by KLayout) | 3.2 s |
| pair_in again, leaf from the cache | 0.01 s |
| `taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME | 136 s |

The stage lines of that CI run were: install 1 s, cells 94 s (crate download, release build and the first leaf), cargo-test 19 s, signoff 22 s. The times were taken on the 8-core development machine, with CI held to two cores by taskset.
