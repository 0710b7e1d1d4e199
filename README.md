# pattern-tiler

pattern-tiler is a Rust program that tiles matched analog layout for the IHP SG13G2 process at 3.3 V. Each command writes a SPICE subcircuit, a GDS and a LEF for one cell, all from one placement description, which it also writes as placement.json. Leaf transistors come from the kit's own SG13_dev PCells, drawn once by KLayout and cached under build/cache.

The first block built with it is fdota, a fully differential folded-cascode OTA with switched-capacitor common-mode feedback and a 5-bit offset trim DAC. It is the amplifier of the column integrator of a microbolometer readout. What is built so far is the OTA's input pair, pair_in. Everything that is not built or not met yet is listed in signoff/pending.

## Use

    make        # builds the tool and every cell into build/
    make test   # cargo tests, then signoff run signoff/fdota.toml

`make signoff CELL=fdota` runs the sign-off alone, and `make clean` removes build/ and target/.

The input pair is made by

    pattern-tiler pair --dev sg13_hv_nmos --w 8u --l 1u --m 4 --pattern ABBA --dummies 1 -o build/pair_in

which writes build/pair_in/pair_in.spice, pair_in.gds, pair_in.lef and placement.json. The cell takes its name from the output folder. `--m` is the number of units per side and must be even, because a one-row pair has a common centroid only then. The patterns are ABBA and BAAB. An interdigitated ABAB row has no common centroid and is refused. `--cache DIR` moves the leaf cache.

## Tools

| Tool | Used for |
|---|---|
| IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2) | PCells, models, DRC and LVS decks |
| KLayout | draws the PCells (`klayout -zz -r`), runs the kit's DRC deck |
| Magic and netgen | extraction and LVS, run by signoff |
| ngspice | the benches |
| Rust (cargo) | builds pattern-tiler |
| signoff | the sign-off command of this machine |

signoff judges what the project built. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. The specification is signoff/fdota.limits.toml, a copy of the locked file that is never edited here.

## pair_in

| Port | Layer | Net |
|---|---|---|
| da | Metal2 | drain of the A units |
| db | Metal2 | drain of the B units |
| ga | Metal2 | gate of the A units |
| gb | Metal2 | gate of the B units |
| s | Metal2 | common source |
| vss | Metal1 | body tie ring, and every terminal of the dummies |

The units sit in one row in ABBA order with one dummy at each end. Gate contacts sit on the poly above the row and reach the gate straps through Metal1 and Via1. Source and drain stripes reach their straps below the row. A closed p+ tie ring (Activ and pSD, contacted to Metal1) surrounds the row. The cargo test `no_nmos_activ_is_far_from_the_ring` holds every unit of a 16-unit-per-side row within 20 µm of the ring, the distance that LU.b allows.

The views views/pair_in.spice and views/pair_in.lef are committed. signoff compares them with the ones just built.

## Layout of the repository

| Path | Contents |
|---|---|
| src/ | the tool: command line, patterns, placement description, leaf cache, writers |
| scripts/ | the KLayout script that draws one PCell, and the stage timer |
| views/ | committed SPICE and LEF views |
| signoff/ | fdota.toml, the copied specification and the open list |
| doc/ | the project's design review, and a report for each step in doc/reports |
| tests/ | command-line tests |
