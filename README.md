# pattern-tiler

pattern-tiler is a Rust program that tiles matched analog layout for the IHP SG13G2 process at 3.3 V. Each command writes a SPICE subcircuit, a GDS and a LEF for one cell, all from one placement description, which it also writes as placement.json. Leaf transistors and MIM capacitors come from the kit's own SG13_dev PCells, drawn once by KLayout and cached under build/cache.

The first block built with it is fdota, a fully differential folded-cascode OTA with switched-capacitor common-mode feedback and a 5-bit offset trim DAC. It is the amplifier of the column integrator of a microbolometer readout. What is built so far is fdota's schematic, sized from gm/ID tables and measured at tt, ss and ff by the op, loop, cmloop, noise, trim, dac and step benches, and the first cells of its layout: the six core cells pair_in, src_p, casc_p, casc_n, sink_n and bias_n, the trim DAC's mirror array, trim_dac, the CMFB capacitor array, cmfb_caps, all eight built from the sizing by `block fdota`, and the guard ring cells pair_in_ring and src_p_ring. fdota's schematic is written from the block's placement description with one subcircuit per cell. Every cell passes signoff's drc, lvs, pex and lef and the project's own centroid, dummies, ring and antenna checks, and every cell with a differential pair passes the match check in total and neighbour by neighbour. Everything that is not built or not met yet is listed in signoff/pending.

## Use

    make        # builds the tool and every cell into build/
    make test   # cargo tests, the layout checks, the placed block's checks, the antenna and match stages, the cross-check,
                # signoff run signoff/fdota.toml, then signoff's drc and lef on the placed block

`make check` runs the layout checks, the kit's antenna deck and the match check alone, `make signoff CELL=fdota` runs the sign-off alone, `make trim-mc SEEDS=400` runs the trim calibration over mismatch (10 minutes on 8 cores, never in CI), `make crossings` runs the corner crossing study (doc/crossings.md, never in CI), and `make clean` removes build/ and target/.

A pair is made by

    pattern-tiler pair --dev sg13_hv_nmos --w 8u --l 1u --m 4 --pattern ABBA --dummies 1 -o build/pair_in

which writes build/pair_in/pair_in.spice, pair_in.gds, pair_in.lef and placement.json. The cell takes its name from the output folder. `--m` is the number of units per side. The patterns are ABBA and BAAB, and an interdigitated ABAB row has no common centroid and is refused. `--rows N` splits the units over N rows (see Core cells). `--cache DIR` moves the leaf cache.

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

## Core cells

    pattern-tiler block fdota --spec specs/fdota.toml -o build/fdota

runs the sizing and builds the block's eight cells under build/fdota/cells/NAME/, each with NAME.spice, NAME.gds, NAME.lef and placement.json: the six core cells, trim_dac and cmfb_caps (see fdota's netlist for the rest of what it writes). Each cell takes the model, W, L, unit count and nets of its devices from the sized schematic's own instances, so no size is typed twice. The Makefile's `cells` target calls it. The two pairs are drawn by the pair code in rows, the other four core cells by the matched array, trim_dac by the mirror code and cmfb_caps by the capa code.

| Cell | Devices (groups) | Units | Ports | Unit pitch, µm | Size, µm | Area, µm² |
|---|---|---|---|---|---|---|
| pair_in | M1 (A), M2 (B), 8u/1u | 32 + 32 in two rows, ABBA over BAAB | inp, inn, xp, xn, tail, vss | 2.28 | 86.12 by 29.48 | 2538.8 |
| src_p | M4 (A), M5 (B), 9.5u/2u | 8 + 8 in two rows, ABBA over BAAB | vbp, xp, xn, vdd | 3.28 | 41.68 by 30.46 | 1269.6 |
| casc_p | M6, M7 and the replica M6 (XMR6), 5.44u/0.5u | 8 + 8 + 4 in 2 by 10 | vcp, outp, outn, xp, xn, vbn_ref, xr, vdd | 1.78 | 35.04 by 30.04 | 1052.6 |
| casc_n | M8, M9 and the replica M8 (XMR8), 3.2u/0.5u | 8 + 8 + 4 in 2 by 10 | vcn, outp, outn, sp, sn, vbn_ref, zr, vss | 1.78 | 33.16 by 24.38 | 808.4 |
| sink_n | M10, M11 on cmc and the replica M10 (XMR10) on vbn_ref, 8.66u/4u | 8 + 8 + 4 in 3 by 8 | cmc, vbn_ref, sp, sn, zr, vss | 5.28 | 63.00 by 47.87 | 3015.8 |
| bias_n | the tail M3, the ibias diode (XMB0), the vbp and vcp pulls (XMB1, XMB3) and the replica tail (XMR3), 8.66u/4u | 16 + 2 + 2 + 2 + 4 in 3 by 9 | ibias, tail, vbp, vcp, tr, vss | 5.28 | 68.68 by 50.27 | 3452.5 |

The sizes and areas are those of signoff's lef and lvs checks. Every row has one dummy at each end, and a place of the order that no group takes is a dummy too. The NMOS cells sit in a p+ tie ring on vss and the PMOS cells in one NWell inside an n+ ring on vdd, with dummies on the rail. The remaining devices of the block (the PMOS bias diodes and sources, the vcn diode, the DAC reference sink, the replica input device, the switches and the inverters) are left to the block's own rows.

### Matched arrays

    pattern-tiler array --dev sg13_hv_nmos --unit-w 3.2u --l 0.5u --pattern auto \
        --group 8:outp:vcn:sp:8 --group 9:outn:vcn:sn:8 --group r8:vbn_ref:vcn:zr:4 --pair outp:outn --pair sp:sn -o build/casc_n

draws groups of unit devices, each given as NAME:DRAIN:GATE:SOURCE:UNITS, with the cell's devices named XM and the group's name. `--pair P:N` names a differential pair of drain or source nets, p side first. Each row has a gate track per gate net above it and below it the rail, then every drain and source net, with each pair's two nets side by side. Metal3 spines on both sides join each net's tracks across rows, and a tie ladder (a ring with a rung between every two rows) ties the bodies. `mirror` is the array's case with every gate on g and every source on the rail, and trim_dac's views are unchanged by the move, byte for byte.

Without pairs the order is `--pattern auto`'s common-centroid grid. With pairs the order is also its own mirror image about the vertical axis, with each group swapped for its partner, the group whose nets are its own with every pair swapped (M7 for M6). The units are placed in orbits of four, (x, y), (-x, y), (x, -y) and (-x, -y): a group with a partner takes two opposite corners of an orbit and its partner the other two, turned at every other orbit, and a group of its own takes whole orbits, or pairs (x, 0) and (-x, 0) where the row count is odd. The groups of their own, the replicas, take the innermost orbits. Such an array keeps an even column count, so no unit sits on the axis, and then draws the pairs as the pair code does: the units right of the axis swap their stripes, the centre gap is 1.8 µm of Activ, each pair's straps cross over there, the p side's spine sits on the left and the n side's at the mirrored x, and each n-side pin is the mirror image of its p-side pin.

A group without a drain, gate or source net, with a net twice among its terminals (a diode's drain on its gate aside), with no units, or without its mirror partner is refused with one line and no output, as are two one-unit groups in one cell (tests/array.rs). `block fdota` refuses a sizing that would put two one-unit groups into one cell, or an odd count of units into a group of its own in a mirrored array (a replica of one unit), and names the cell and the groups (tests/size.rs).

### Rows

A pair of m units per side in N rows places m/N units a side in each row. The first row repeats the pattern and every row above is written by the same pattern code from the complement (BAAB for ABBA), never by swapping the letters of the row below. A row of an odd count per side misses its own centre, so `--m` must split evenly over the rows and leave an even count per row; anything else is refused with one line. In a single ABBA row the group at the row's ends and at its centre has fewer neighbours on the other net than the group between them, and the complement row makes up for it. src_p in one row had its drains 0.68 fF apart in the match check and 0.009 fF apart in two rows.

An NMOS pair is refused when a row would lie 20 µm or more from the ring's top and bottom (LU.b), which limits pair_in to two rows.

### Straps and pins

Each row has its gate tracks above it and its source, drain and rail tracks below it, on Metal2. Right of the axis each unit's source and drain stripes swap, so every unit is the mirror image of its partner across the axis. The straps of a differential pair change tracks at the axis: left of it the p-side net (inp, xp) runs on the track next to the row and the n-side net on the outer one, and right of it the other way round. The p-side net climbs over on Metal3 through two Via2, and the n-side net jogs across on Metal2. The units leave 1.8 µm of Activ free on the axis (0.6 µm elsewhere) to hold the crossovers. Metal3 spines outside the units join each net's tracks across rows, the p-side net's on the left and the n-side net's at the mirrored x. The rail tracks end on the tie ring through Via1.

Each differential pin is the part of the p-side strap left of its crossover, and the n-side pin is its exact mirror image: same layer, same y, mirrored x and same size. Shared nets (tail, vbp) run the full width and their pins are centred on the axis. The rail's pin is the bottom of the tie ring.

### Tests of the cells

- tests/cells.rs compares every device of each of the eight cells, through the cell's port map, with the device of the flat schematic of the same sizing that has the same role (A of pair_in is XM1 and B is XM2; the arrays' devices carry the schematic's names; trim_dac's d0 to d4 are XMU0 to XMU4, d5 is XMRD and ref is XMDR; cmfb_caps' c0 to c3 are XCCP, XCSP, XCSN and XCCN): model, W, L, count and the net on every terminal. A source moved from tail to vss in pair_in, XM8's source moved from sp to the rail in casc_n, a count, length or gate changed, a device that stands for nothing, a missing group and a garbled netlist are each found.
- It also reads the committed LEF of each core cell and of the ring cells (src/pins.rs): each cell is symmetric about its axis, each n-side pin is the exact mirror image of its p-side pin and lies right of the axis, every other pin and every obstruction is its own mirror image. tests/pins.rs holds the earlier one-row, four-unit pair_in as a case that must fail (tests/cases/pins), whose da and db straps both crossed the axis on tracks of their own.
- `every_differential_strap_crosses_over_at_the_axis` in src/pair.rs holds that the metal under a mirrored point of a p-side strap is the n side's in every row and on every track.
- `the_planted_aabb_order_leaves_the_two_row_pair_half_a_pitch_off` in tests/cells.rs applies tests/faults/pair_aabb.patch to a copy of src/pattern.rs, compiles it alone with rustc and runs it on pair_in's rows. It gives AABB over BAAB, which puts each group 0.5 pitch off the centre, where a letter swap would have given AABB over BBAA with a common centroid.
- tests/size.rs builds the block from edited specification copies: the cells follow pair.m and the source unit, and an m of 30 in two rows or a replica of one unit is refused with no output.

## Rings

    pattern-tiler ring --kind psub --around build/fdota/cells/pair_in -o build/pair_in_ring

places the cell built in the folder given by `--around` whole, as its own GDS holds it, and surrounds it with a closed guard ring. It writes the same four files as every other command. `--kind psub` draws p+ Activ under pSD tied to vss, and `--kind nwell` draws n+ Activ on an NWell band tied to vdd. The ring is 0.5 µm of Activ and Metal1 with one row of contacts at 0.36 µm along every side. The same code in src/ring.rs draws the body ring of every pair and the outer loop of every mirror's tie ladder.

The ring keeps a gap from the extent of everything that the inner cell draws, NWell and ThickGateOx included. The defaults are clean against any cell the tiler draws. A p+ ring lies 1 µm away. An n+ ring lies 2.5 µm away, which leaves 1.88 µm between its NWell band and the cell, more than the 1.8 µm that NW.b1 asks between NWells of different nets. `--gap` sets another distance. The command refuses a gap that brings a p+ ring within 0.24 µm of the inner cell's NWell (NW.f), a p+ ring nearer than 0.3 µm (TGO.b), and an n+ ring nearer than 2.42 µm to a cell with an NWell or 1.24 µm to one without (NW.b1 and NW.d1 beyond the band's 0.62 µm).

The ring cell keeps every port of the inner cell and adds the ring's net. Where the inner cell already has a port of that net, the ring is a second piece of it, and the LEF pin holds both. The schematic is the inner cell's subcircuit followed by the ring cell's, which instances it; the ring itself holds no device.

| Cell | Command | Ports | Size, µm |
|---|---|---|---|
| pair_in_ring | `ring --kind psub --around build/fdota/cells/pair_in` | inp, inn, xp, xn, tail, vss | 89.18 by 32.54 |
| src_p_ring | `ring --kind nwell --around build/fdota/cells/src_p` | vbp, xp, xn, vdd | 48.92 by 37.70 |

In pair_in_ring the two pieces of vss meet in the substrate. In src_p_ring the guard ring's NWell is apart from the pair's, so its vdd is joined to the pair's only by the level above, as the block's vdd straps will do, and signoff/fdota.toml lists the port as joined. The sizes are those of signoff's lef check, and every cell passes its drc, lvs, pex and lef there.

A folder without placement.json, a garbled placement.json, a missing or unreadable GDS or SPICE view, an unknown kind, a gap that the rules refuse and a ring cell named as the cell inside it each stop the command with one line and no output (tests/ring.rs).

Every GDS that the tiler writes carries the Unix epoch as the date of its library and of each structure, including the leaves that KLayout drew and the inner cell of a ring. A cell built twice is therefore the same file byte for byte: tests/ring.rs builds pair_in and its ring twice, each time from a leaf drawn afresh into an empty cache, and compares every view.

## trim_dac

The trim DAC's current sources are one PMOS mirror array:

    pattern-tiler mirror --dev sg13_hv_pmos --ratio 1:2:4:8:16:8 --ref 16 --unit-w 2.04u --l 4u --pattern auto -o build/trim_dac

`--ratio` gives the unit count of each output group, here the five bits from the LSB up and the eight units of the vbn_ref replica's DAC share. `--ref 16` adds a diode-connected reference group on the gate net. The unit size and the counts are the sizing run's, which writes these arguments to build/fdota/trim_dac.args. The block's own trim_dac, build/fdota/cells/trim_dac, is drawn by the same code from the sized schematic's DAC devices. The command also takes sg13_hv_nmos, for the bias and sink mirrors of the block, and any ratio that gives at least two groups, at most one group of one unit and at most 1024 units. Anything else is refused with one line and no output.

| Port | Layer | Net |
|---|---|---|
| g | Metal2 | common gate, and the drains of the reference group |
| d0 to d4 | Metal2 | drains of the bits, 1, 2, 4, 8 and 16 units |
| d5 | Metal2 | drains of the replica's share, 8 units |
| vdd | Metal2 | sources, bodies, n+ ties and every terminal of the dummies (vss in an NMOS mirror) |

`--pattern auto` chooses the rows and columns with the least area, with a penalty for an elongated array, and places the groups so that each group's centroid falls exactly on the array centre. The one-unit group takes the centre position, and with it the grid has an odd number of rows and columns. The other groups fill mirrored pairs of positions from the centre outwards, each group spread over every radius in proportion to its size. A group with an odd count takes a triple of positions that sums to the centre, and the mirror image of that triple goes to the next odd group. Left-over positions are dummies, and every row ends in a dummy on both sides. The 55 units of trim_dac come out in 5 rows of 11 (from `make cells`, top row first, `--` a dummy):

    --  ref d3  d4  d3  d4  ref d1  d5  d2  d5  d4  --
    --  ref ref d4  d4  d5  d3  ref d2  d3  d4  d4  --
    --  ref d5  ref d4  ref d0  ref d4  ref d5  ref --
    --  d4  d4  d3  d2  ref d3  d5  d4  d4  ref ref --
    --  d4  d5  d2  d5  d1  ref d4  d3  d4  d3  ref --

Each row has its gate track above it and its vdd and drain tracks below it on Metal2. Metal3 columns on both sides of the array join each net's tracks across the rows. The two sides are mirror images about the array's vertical axis, and every port is a whole track, so the block can pick each drain up at either end and route the xp and xn steering symmetrically. n+ tie strips run between the rows and join two side strips, all inside one NWell, which keeps every unit within 20 µm of a tie. The cell is 84.32 µm by 59.49 µm (5016 µm², signoff's lef check in `make test`). The cargo tests `every_unit_lies_within_20_um_of_a_tie` and `nmos_rows_get_psd_ties_and_no_nwell` hold the tie distance and the p+ ties of an NMOS mirror.

The pattern code carries its own test of the centroid rule over every multiset of group counts up to 64 units with at most seven groups, and every one up to 24 units (`every_accepted_ratio_up_to_64_units_shares_one_centroid`). The views views/trim_dac.spice and views/trim_dac.lef are committed and compared by signoff.

## cmfb_caps

The four capacitors of the switched-capacitor CMFB are one array:

    pattern-tiler capa --dev cap_cmim --unit 100f --ratio 1:1:1:1 -o build/cmfb_caps

`--ratio` gives the units of each capacitor, and `--unit` the capacitance of one unit. A capacitor of one unit is drawn as two half units, because four one-unit groups cannot share a centroid; a capacitor of two or more units is drawn as that many whole units, an even number. Each drawn unit is a square cap_cmim from the kit's PCell, sized by the kit's area and perimeter coefficients (1.5 fF/µm² and 0.04 fF/µm at cap_typ, from its model files) to within 1% of its share. Its side is an even number of 5 nm grid steps: on an odd number the PCell draws its TopMetal1 and vias 2.5 nm off the MIM's centre, and the array's axis falls between two grid points. The block's array uses the sizing's unit of 400 fF, which the sizing writes to build/fdota/cmfb_caps.args as `capa --dev cap_cmim --unit 400f --ratio 1:1:1:1`. `block fdota` builds it into build/fdota/cells/cmfb_caps, and the half unit in fdota's schematic comes from the same code.

The drawn units sit in two rows, the lower row the reverse of the upper, inside a ring of dummy units whose plates are both on vss. With four capacitors c0 to c3 the order is (from `make cells`, top row first, `--` a dummy):

    -- -- -- -- -- --
    -- c0 c1 c2 c3 --
    -- c3 c2 c1 c0 --
    -- -- -- -- -- --

so every capacitor shares the centroid, and the array is its own mirror image with c0 swapped for c3 and c1 for c2. The block takes c0 as Cc+, c1 as Cs+, c2 as Cs- and c3 as Cc-. Ratios such as 1:2, 1:1:2, 2:2 and 2:4:2 are placed by the same code. A capacitor with an odd number of units above one cannot share the centroid in two rows and is refused, as are a unit whose half falls below the PCell's 1.14u, a unit too narrow for the plate tabs, a ratio with a zero or a fraction, fewer than two capacitors, more than 64 units and any device but cap_cmim, each with one line and no output (tests/capa.rs).

| Port | Layer | Net |
|---|---|---|
| c0_top to c3_top | Metal2 | top plate (TopMetal1) of each capacitor |
| c0_bot to c3_bot | Metal2 | bottom plate (Metal5) of each capacitor |
| vss | Metal2 | both plates of every dummy |

Each unit drops a TopMetal1 tab and a Metal5 tab into a channel between the two rows, and a via stack takes each tab down to a Metal2 track of its plate, which joins the capacitor's units. The upper row's tabs sit left of each unit's centre and the lower row's right of it, mirrored in the right half, so no two tabs share an x. Each pair of partners has two tracks per plate with its port level between them. Left of the axis the left capacitor's net runs on the upper track and its partner's on the lower, and right of the axis they swap, through the crossover of the pair cells (the left net climbs over on Metal3, its partner jogs on Metal2). Both nets of a pair so have the same neighbours over the same lengths, and the channel is its own mirror image with each net swapped for its partner. The capacitors of the left half (c0, c1) have their ports on the left edge and those of the right half on the right edge. Every n-side port is the exact mirror image of its p-side port, at the same height, and a Metal3 jog beside the first active column takes each net from its port to its track. With an odd number of capacitors the middle one's tracks are its ports, centred on the axis. That middle capacitor is not its own mirror image, because its upper tabs lie left of its centre and its lower tabs right of it, and partners of unequal size (1:1:2) have tabs of different lengths. The cargo test `listed_misses_of_the_mirror_image` in src/capa.rs holds both as listed misses, and the block's 1:1:1:1 has neither. The dummies are joined by Metal5 across every gap of the ring and their top plates reach Metal5 through a TopVia1 between each two of them. vss comes down to a Metal2 pin centred on the axis under the lower dummy row.

| Cell | Units | Drawn | Size, µm |
|---|---|---|---|
| build/cmfb_caps | 100 fF | 8 of 5.72u, 49.99 fF each, and 16 dummies | 46.52 by 42.48 |
| cmfb_caps of the block | 400 fF | 8 of 11.49u, 199.87 fF each, and 16 dummies | 81.14 by 65.56 |

The command prints, and writes to report.md beside the views, each capacitor's ports, units, drawn size and capacitance at cap_typ, cap_wcs and cap_bcs, and the cell's size; the sizes in the table are those reports', and the block's cell is 81.14 µm by 65.56 µm in signoff's lef check as well, 16228 grid steps wide, so its centre lies on the grid. Every cell that the block centres on its axis is an even number of grid steps wide, which `centre_findings` in src/pins.rs holds on each committed LEF (tests/cells.rs). The block's cell passes signoff's drc, lvs, pex and lef, and its views views/cmfb_caps.spice and views/cmfb_caps.lef are committed and compared by signoff. tests/capa.rs builds the command above into a folder of its own and runs the centroid and dummies checks on it and on arrays of 1:2, 1:1:2 and 2:2, and holds every n-side LEF pin of the array and of the committed view as the mirror image of its p-side pin, with a pin moved by one grid step as a case that must fail.

## fdota schematic

The block is sized before it is laid out:

    pattern-tiler size fdota --spec specs/fdota.toml -o build/fdota

writes the report build/fdota/sizing.md; `block fdota` writes the same report beside the block's netlist (see fdota's netlist). specs/fdota.toml holds the design choices (currents, unit sizes, gm/ID targets, the cascode margin, the trim step, the capacitor value and the units of the vbn_ref replica). Corners, load and vos_max come from the specification, signoff/fdota.limits.toml, and the kit's mismatch coefficients and MIM capacitance come from its ngspice model files. Every current is a whole number of mirror units of the 10 µA bias input. W follows from the gm/ID tables at tt, and the two cascode gate diodes are sized so that M4 and M10 keep 0.2 V above VDS,sat. The report lists every device and predicts gm1, the UGF, both non-dominant poles, the phase margin, the supply current, the trim step, the untrimmed offset, σ of the DAC's MSB step, the trim range, σ of cmc - vbn_ref and the input noise at 10 kHz at each corner. It gives VDS - VDS,sat (VGS - VDS,sat for a diode) of M4, the DAC units, M10, the tail and the NMOS bias units with their replicas at each corner, and says whether each stays 0.1 V or more above VDS,sat. The tail's VDS takes the input pair's threshold rise over its source-bulk voltage from the design inputs, as the cascode rows do. A table lists each instance's share of σ(cmc - vbn_ref) at each corner (see Trim calibration). The committed copy of the report is doc/fdota_sizing.md, and signoff compares it with the one just built.

| Port | Function |
|---|---|
| inp, inn | differential input |
| outp, outn | differential output |
| vcm | output common-mode reference |
| ibias | 10 µA bias input, into a diode-connected sg13_hv_nmos |
| phi1, phi2 | CMFB clock phases |
| trim[4:0] | trim code at vdd logic levels (0 V and vdd); each bit steers its DAC units to xp when set and to xn when clear |
| vdd, vss | 3.3 V supply and ground |

The gate of the CMFB sinks M10 and M11 is the internal net cmc, which a bench reaches as xdut.cmc. vbn_ref, the voltage that Cs samples in phi1, comes from a replica of half an output branch at half its current, four units of M4, M6, M8 and M10 (`[replica] units` in specs/fdota.toml), with a replica input device at vcm so that its tail units see the tail's VDS. The replica started at one unit per device; the row cm_error_mc then missed (see Trim calibration), and four units brought σ of cmc - vbn_ref from about 5 mV to about 3 mV for 30 µA more supply. To give the row margin at the same currents, the NMOS bias units (the tail, the replica tail, the ibias diode, the vbp and vcp pulls and the DAC's reference sink) went from L = 2 µm to 4 µm, and the sinks M10, M11 and the replica M10 from gm/ID 5 to 8, which divides every current error by 1.6 where it reaches their gate. Both are now the same unit, 8.66u/4u at 5 µA, and σ of cmc - vbn_ref is about 1.3 mV. Cc and Cs are 400 fF each, two half units of cap_cmim, and each CMFB switch is a transmission gate of the kit's smallest sg13_hv devices, 0.3u/0.45u. The switches on cmc leave part of their channel charge on Cc when phi2 ends, and the output common mode moves by that charge over Cc (see Clocked step).

The tables in tables/ hold gm/ID, ID/W, gds/ID, Cgg/W, VDS,sat and the flicker and white noise of sg13_hv_nmos and sg13_hv_pmos against VGS at L of 0.5, 1, 2 and 4 µm, at the supply and temperature of each corner. `make tables` regenerates them (tables/README.md).

### fdota's netlist

`block fdota` also writes the block's placement description, build/fdota/placement.json: each of the eight cells as an instance with the block's net on each of its ports and the role of each of its devices, and the devices that match nothing in particular (the PMOS bias diodes and sources, the vcn diode, the DAC reference sink, the replica input device, the switches and the inverters) as loose units with their terminal nets. Positions stay empty until the block is placed. From that description the netlister writes build/fdota/fdota.spice, one .subckt per cell with the same text as the cell's own view, then fdota instancing the cells (Xpair_in, Xsink_n, ...) and its loose units. views/fdota.spice is that file, and signoff's rebuilt check compares it. The cells' dummies come with them; their terminals all lie on one rail.

build/fdota/devices.tsv gives each role of the sizing report its instance path in fdota (M1 is xpair_in.xma, MU4 is xtrim_dac.xmd4, SP4 is xsp4), and the benches read devices through it (see Device paths).

A net given to no port of its cell, a port left open, a cell listed twice or a role given to a device that the cell does not hold stops the netlister with one line naming it, and `block` writes nothing (tests/block.rs). tests/block.rs also flattens the written netlist and compares it with the flat schematic of the same sizing: the number of devices less the dummies, the total W of each kind of device, and for every role the model, W, L, count and the net on every terminal, found through devices.tsv.

The two schematics give the same figures. scripts/agreement.py compares every value that op, loop, cmloop, noise, step and dac print at tt, ss and ff (96 figures by bench and corner), each within 0.1% of the flat schematic's or three times the difference that the flat schematic gives with fdota's device lines in reverse order, whichever is larger. That second bound serves the figures near zero, such as cm_error at ss, where 0.1% is below what a bench resolves. The floors come from one pair of runs on the flat schematic and are committed in doc/reorder_floor.csv, which `agreement.py floor` wrote; all 96 agreed (doc/reports/step14.md). The mismatch rows draw their samples in the order of the netlist, so their samples moved while σ and the yield stayed (same report). tests/agreement.rs holds values just inside and just past each bound, the value of least margin picked in either order, and missing or garbled runs and floors, which fail.

### Benches

| Bench | Configuration | Figures |
|---|---|---|
| benches/op.sp | unity-gain feedback, trim codes 0 and 31, then ±10 mV in the feedback paths | op.idd_ua for each code, op.dc_gain_db from the two operating points |
| benches/loop.sp | unity-gain feedback with a Tian probe in each feedback path, driven in antiphase, phi1 held and then phi2 held | loop.dc_gain_db, loop.ugf_mhz and loop.pm_deg for each phase |
| benches/cmloop.py with benches/cmloop.sp | the common-mode loop broken at the gates of M10 and M11 with a Tian probe, in unity-gain feedback, phi1 held and then phi2 held | cmloop.ugf_mhz and cmloop.pm_deg for each phase |
| benches/noise.sp | unity-gain feedback, .noise on v(outp,outn) from a source in the inn feedback path, phi1 held and then phi2 held | noise.vn_10k_nv for each phase |
| benches/named.py with benches/xcheck.sp | as loop, phi2 held | gm of M1, M2, M4 and M10, the gate capacitance of M1, the headroom of M4, M10, XMR10, M3 and XMR3 and cmc minus vbn_ref from the .op, and the UGF |
| benches/xbudget.py | as trim at code 16 on nominal models, with one mismatch parameter of one device moved by one σ at a time | the nominal cmc - vbn_ref, each device's share of σ(cmc - vbn_ref) and their root sum of squares |
| benches/xstep.sp | as loop, with a 10 mV differential step in the feedback paths in place of the probes | the step's overshoot for each phase |
| benches/xcmstep.sp | as loop without probes, with equal current steps of 0.5 µA into both outputs | the common-mode time constant, its UGF 1/(2π τ) and overshoot for each phase |
| benches/trim.sp | unity-gain feedback, the successive-approximation search over the trim code | trim.vos_before_mv, trim.delta_mv, trim.code, trim.vos_after_mv, trim.trim_ok and trim.cm_error_mv |
| benches/dac.sp | unity-gain feedback, every trim code from 0 to 31, one .op each | dac.step_mv, the mean step, and dac.dnl_lsb for each of the 31 steps |
| benches/named.py with benches/xtrim.sp | unity-gain feedback at codes 0, 15, 16, 17 and 31 | the output at each code, and gm1 and the unit current of the DAC from the .op |
| benches/step.sp with benches/step.py | a switched-capacitor integrator on the real CMFB clocks at 1 MHz, no servo: cmc from 0 V and from vdd at codes 0 and 31, then 2 V charge-transfer steps and a current ramp at code 16 | step.cm_error_mv at the end of phi1 and of phi2 of the 21st period for each start and code, step.slew_v_us for each edge, step.swing_vpp |

Every bench that holds cmc, all but step, does it with a servo through 1 GH, and the run stops with an error when the output common mode is more than 10 mV from vcm. tests/benches.rs aims the servo of op, loop, cmloop, noise and trim 9.7 mV and 10.3 mV above vcm and sees each bench run and stop. No bench that a row uses reads a device by name, because the extracted netlist renumbers its devices, and the cargo test `signoff_decks_read_no_device` holds every deck and bench script that a row uses to that.

cmloop is a command bench. benches/cmloop.py copies the netlist that signoff hands it, moves the gate of every MOS device on cmc or on a piece cmc__N to a new net cmc_gate, and brings cmc and cmc_gate out as two more ports of fdota. benches/cmloop.sp then puts the Tian probe between them and the servo on the capacitor side. The edit follows cmc into subcircuit instances through their port maps and flattens only what it must. An instance port on cmc that reaches only gates inside its cell is connected to cmc_gate, and one that reaches only capacitors or other terminals stays. An instance with a port that reaches both is flattened one level, its elements named and netted as ngspice names them (xmixed.x0, xmixed.hold), and its own instances are judged in the same way. A flat netlist, as the extraction gives, is edited as before. The edit refuses a netlist unless the moved gates add up to the width of M10 plus M11 within 0.1%, both found in views/fdota.spice at their paths in build/fdota/devices.tsv (see Device paths). It also refuses anything else on cmc that it cannot read as a MOS device, a capacitor, a resistor or an instance without parameters. `python3 benches/cmloop.py break NETLIST SCHEMATIC DEVICES OUT` writes the edited netlist alone. The bench takes the last downward 0 dB crossing of the loop gain as its unity crossing. Below 1 kHz the servo's path through 1 GH and the capacitors' path cancel in a notch, which at ss, 85 °C with bcs passives dips under 0 dB near 300 Hz, and the first crossing there gave 92.8° and 359.7° at 238 Hz and 341 Hz where the loop crosses at 7.5 and 5.3 MHz (the corner crossing study). The bench exits non-zero when ngspice fails, reports an error or prints other than one number per phase for each figure.

tests/cmloop.rs runs the edit on small netlists in tests/cases/cmloop:

- flat netlists with gates on split pieces, no cmc, a width one finger short, widths just inside and just past 0.1% on both sides, a garbled line, a garbled width and a device with three nodes;
- hierarchical ones with eight gates reached through ports on cmc__1 and cmc__2, where one instance is flattened and two ports move whole, a width one unit short inside a cell, and a diode or a multiplied instance on cmc;
- instance_on_cmc.spice, a subcircuit instance whose port reaches two gates only, which the flat edit refused and which now passes;
- the sinks read from a hierarchical schematic, and a device table without M11, with a garbled row, with M11 at a capacitor, with paths that the schematic lacks, or missing.

It also runs the bench with a stand-in for ngspice that fails, reports an error, prints one phase only or prints nan, and without its device table.

xcheck, xtrim and xbudget read devices by name, and xstep and xcmstep serve only comparisons. No row uses them, so `signoff run` leaves them out, and `make crosscheck-servo` runs them with noise, loop, cmloop and dac on the schematic at tt through `signoff sim` (xbudget at tt, ss and ff), and xcapa on signoff's extraction of cmfb_caps. scripts/crosscheck.py then makes seven comparisons. `make crosscheck` runs crosscheck-servo and crosscheck-step, which makes two more on the step bench (see Clocked step), and `make test` times them as two stages.

| Check | Compared | Within |
|---|---|---|
| ugf | gm of M1 and M2 against the sizing report; the UGF against gm1 / (2π CL), where CL is cload, Cc, Cs and the input device's gate; the headroom of M4, M10, XMR10, M3 and XMR3 (VDS above VDS,sat) against the report | 20%, 20%, 50 mV |
| noise | both printed values of noise.vn_10k_nv against twice the sum of the gate PSD of M1, M4 and M10, each weighted by (gm/gm1)², with gm from the .op and flicker × WL and the white-noise gamma from the sizing report's noise table | 20% |
| overshoot | the step's overshoot against a two-pole loop with the loop bench's phase margin, the least overshoot with the greatest margin | 2 points plus a quarter of the predicted overshoot |
| cmloop | cmloop's UGF against 1/(2π τ) of the common-mode step, least with least; the step's overshoot against a two-pole loop with cmloop's phase margin, as above | 20%; 2 points plus a quarter |
| dac | dac.step_mv against 2 Iu / gm1, with the unit current and gm1 from the .op of xtrim | 20% |
| budget | each instance's share of σ(cmc - vbn_ref) in the sizing report against xbudget's figure for that device, and the report's root sum of squares against xbudget's sigma_mv over every device, at tt, ss and ff | 20%; 10% |
| capa | each capacitor of cmfb_caps's report at cap_typ against 1.5 fF/µm² times the area and 0.04 fF/µm times the perimeter of its extracted cap_cmim devices (the kit's cmim_caspec and cmim_cpspec); and against the capacitance between its two ports in an AC run at 1 MHz on the extracted netlist, every other port held at 0 V (benches/xcapa.py) | 2%; 10% |

tests/crosscheck.rs runs each comparison on hand-made inputs in tests/cases/crosscheck: a case that matches the hand calculation, cases just inside and just past each tolerance on both sides, and missing or garbled inputs. tests/xbudget.rs runs benches/xbudget.py with a stand-in for ngspice on small netlists in tests/cases/xbudget, with a stand-in of the kit's mismatch library: shares and their sum by hand, the one-σ steps that the deck writes from the coefficients, the same steps at the paths of a hierarchical netlist, the replica M10's threshold moving cmc - vbn_ref just inside and just past -1.1 and -0.9 times itself (an alter that missed its device moves nothing), failed runs and unreadable inputs, and a device table that is missing, garbled, names a device that the netlist lacks or leaves a MOS device without a role. tests/xcapa.rs runs benches/xcapa.py with a stand-in for ngspice on small netlists in tests/cases/xcapa: the drawn MIM of each capacitor by hand, and an unpaired port, a line that is no capacitor, resistor or instance, a pair without a cap_cmim, a netlist without .ends or without a file, and an ngspice that fails, reports an error, prints nothing or prints nan, each of which stops the bench.

### Device paths

fdota's schematic holds one subcircuit per cell, so a device's name depends on the cell that holds it. build/fdota/devices.tsv, written with fdota's netlist, maps each role of the sizing report (M10 for XM10) to its instance path inside fdota (xsink_n.xm10), and every bench that reads a device takes the path from there. Dummies have no role. benches/netlist.py reads the table and the netlist for cmloop, xbudget and benches/named.py. The table is refused with one line when it has no header role<TAB>path after its comment lines, when a row is not an upper-case role and a lower-case dotted path, when a role or a path comes twice, or when it lacks a role that a bench needs. A path is followed through the port maps of the instances on it, so each terminal of the device is given as a net of fdota, and a net inside a cell as INSTANCE.NET. A path that leads to no device or passes through an instance with parameters is refused, as is a netlist with a loop of instances, a wrong port count or a nested or unclosed .subckt. `python3 benches/netlist.py NETLIST DEVICES` prints each role with its path, model and nets.

xcheck and xtrim are command benches run by benches/named.py, which replaces each role in double angle brackets in the deck (`@n.xdut.<<M1>>.nsg13_hv_nmos[gm]`) with its path. It checks that each path is in the netlist and is an instance of the model that the lookup names, includes the header and the netlist below the title line, runs ngspice in the run folder and prints ngspice's `name = value` lines. It exits non-zero when a role or a path is missing, a placeholder is left over, ngspice fails or reports an error, or nothing is printed. xbudget takes every MOS role from the table and moves each device at its path, and every other MOS device of fdota must be a dummy, with all four terminals on one net. Its printed names stay x and the role in lower case (xm10_mv), as in the sizing report.

tests/netlist.rs runs benches/netlist.py on a netlist of two levels of cells, on a dozen garbled device tables and on netlists whose hierarchy cannot be followed. tests/named.rs runs benches/named.py with a stand-in for ngspice: a deck filled in from the table, both committed decks, a role missing from the table or the netlist, a lookup of the wrong model, a garbled table, an unclosed or lower-case placeholder, an ngspice that fails, reports an error or prints nothing, and missing inputs.

### Clocked step

benches/step.sp puts fdota in a fully differential switched-capacitor integrator, Cs = Cint = 1 pF per side and cload on each output, clocked by non-overlapping phi1 and phi2 at 1 MHz with 20 ns between them. There is no servo: the block's own CMFB holds the output common mode. The bench's switches (100 Ω on, 10 TΩ off) and capacitors are ideal. `.ic` starts cmc at 0 V or at vdd with the summing nodes at vcm, so the outputs start near a rail, and each phi2 halves the error. A shunt of 1 TΩ at every node (`.option rshunt`) lets those operating points converge; as a line of the netlist it outlasts each reset. After 20 periods the bench prints |(outp + outn)/2 - vcm| at the end of phi1 and at the end of phi2 of the 21st period, for each start and for trim codes 0 and 31: eight values of step.cm_error_mv, each held to 10 mV by the row cm_error. The phi1 value is the larger, because the switches on cmc leave part of their channel charge on Cc when phi2 ends, and the shift stays until the next phi2. With 100 fF capacitors and 1u/0.5u switches that put the outputs 51, 33 and 72 mV above vcm in phi1 at tt, ss and ff (this bench through `signoff sim` on the schematic of the commit before); with 400 fF and 0.3u/0.45u it is 2.9, 1.6 and 4.7 mV, 2.3, 1.3 and 3.6 mV once the vbn_ref replica grew to four units, and 2.7, 1.8 and 3.9 mV once the sinks went to gm/ID 8, whose gates put about three times the capacitance on cmc.

At code 16 the same deck then applies +2 V and -2 V of differential input for one period each, and step.slew_v_us is 60% of each 2 V output step over its 20% to 80% time. From 26 µs a current of 100 nA out of one summing node and into the other ramps the differential output by 0.2 V a period, down for 15 periods and up for 32. The deck writes the output at the end of each period to ramp.txt in its run folder, and benches/step.py, the bench's post script, prints step.swing_vpp: the span around the mid-range period over which the rise per period stays within 1% of the mid-range rise, each edge placed between the last period inside and the first outside where the line between their deviations crosses 1%. A ramp that ends inside the band prints an error and no swing.

| Figure, schematic | tt | ss | ff |
|---|---|---|---|
| step.cm_error_mv, end of phi1, mV | 2.68 to 2.72 | 1.79 to 1.82 | 3.75 to 3.86 |
| step.cm_error_mv, end of phi2, mV | 0.10 to 0.11 | 0.21 to 0.22 | 0.14 to 0.16 |
| step.slew_v_us, rising and falling edge | 23.2, 23.7 | 22.6, 23.8 | 23.8, 24.0 |
| step.swing_vpp, from its lower to its upper edge, V | 4.27 (-2.14 to +2.13) | 3.44 (-1.75 to +1.69) | 5.09 (-2.56 to +2.53) |

The figures are those of `signoff run signoff/fdota.toml --only spec` on the schematic with the bias units at L = 4 µm and the sinks at gm/ID 8. tests/step.rs runs benches/step.py on ramps built in the test: edges worked by hand, the nearer edge on either side, a period just inside and just past 1% on both sides, ramps that end inside the band at either end, and garbled or missing input. tests/step_bench.rs runs the deck with plain ngspice on a stand-in transconductor in tests/cases/step, whose common-mode error, current limit and output clamp are parameters: the eight printed errors equal |cmerr| for both signs, both edges slew at 2 imax over cload plus Cint in series with Cs within 1%, the swing follows the clamp, and a ramp that never leaves the band prints no swing.

`make crosscheck-step` runs the bench at tt with vcm_shift, a source between the bench's vcm and the block's, at -20 mV, 0 and +20 mV, and scripts/crosscheck.py checks that:

- both edges at 0 mV are within 30% of Itail / CL, with Itail from the .op of xcheck and CL per side cload, Cc and Cs of the CMFB, and Cint in series with the bench's Cs and the input device's gate, since the summing node moves while the block slews;
- the printed range moves by 20 mV within 2 mV: up by 20 mV with the shift on the side of vcm where the outputs sit, and to 20 mV less the unshifted values with the other;
- the signed error at the end of phi2 of the unshifted run, at both ends of its range, lies within 3 mV of trim.cm_error_mv from the trim bench on nominal devices at tt. At the end of phi2 Cs shares its charge with Cc, so in steady state the output common-mode error equals cmc - vbn_ref; the end of phi1 adds the charge that the phi2 switches leave on Cc.

The planted fault cs_to_vss (tests/faults/cs_to_vss.patch) charges Cs to vss instead of vbn_ref in phi1, in the code that writes the schematic. Through the step bench it put the outputs 0.99 V to 1.07 V above vcm (`signoff sim` on a patched copy), and signoff's faults check requires it to fail cm_error on the schematic.

### Trim calibration

The trim bench is the calibration routine of the readout, run in ngspice. With the block in unity-gain feedback and its inputs at vcm, the differential output is the input-referred offset. Codes 15 and 16 lie one unit pair either side of zero injection, so their mean output is the untrimmed offset (vos_before_mv) and their difference is one trim step (delta_mv). The search then sets trim[4] down to trim[0] in turn, one .op each, and clears a bit whose trial leaves the output above zero, because raising the code raises v(outp) - v(outn). It ends on the last code below zero, so codes c and c + 1 are compared at the end and the one nearer zero is kept. The bench prints that code, its output (vos_after_mv), trim_ok (1 when |vos_after| is at most vos_max) and cmc - vbn_ref at that code (cm_error_mv). Each trial sets the trim sources with `alter` and no reset, so a mismatch sample keeps its devices through the search. Its servo has a tenth of the op bench's gain, because at the full gain 8 of the 3000 samples of a 1000-seed run found no operating point at some code, and is centred at 0.8 V, near cmc at every corner. It was centred at 1 V until the sinks went to gm/ID 8 and cmc fell from about 1.0 V to 0.8 V, where its own error of 0.48 mV would have let an output common mode 10.3 mV from vcm pass the 10 mV guard. An .op that fails, or a servo that misses, stops the run with an error and prints no trim_ok.

Each code's operating point is the last point of a DC sweep of the servo's gain, a factor k from 0 to 1 in steps of 1/16. At k = 0 the servo is open and holds cmc at 0.8 V, and each later point starts from the one before. At k = 1 the circuit is the one that a plain .op solves, and over the row's 120 samples the codes were the same as with a plain .op and the printed figures moved by at most 1e-5 mV. The corner crossing study found why: at ss, -40 °C and 3.0 V samples 2 and 5 of seed 8086 found no .op at code 15, because gmin stepping, source stepping and ngspice's transient start all failed. The transient start failed on its default 10 µs, and run for 100 µs it ended with the outputs 444 mV above vcm, because through 1 GH the servo is far from settled there and ngspice keeps that state as the operating point. The dac bench sweeps in the same way. A sweep that stops short of k = 1 stops the run with an error. Both are tests in tests/benches.rs, with seed 8086 at that crossing from tests/cases/crossing_benches.

signoff runs the bench for the row trimmed_offset at 40 fixed seeds at tt, ss and ff. The same seeds hold the row cm_error_mc. In steady state the switched-capacitor loop makes the output common-mode error equal to cmc - vbn_ref, which the step bench sees for nominal devices only, so the row holds the mean ± 3σ of trim.cm_error_mv within ±10 mV at every corner. The replica's current and threshold errors set it. The replica grew until the row was met, and then the units that set its current and the sinks were resized for margin at the same currents:

| Design | mean ± 3σ at worst, mV | σ at tt, ss and ff, mV | σ predicted then, mV | supply predicted at tt, µA |
|---|---|---|---|---|
| replica at 1 unit per device | -15.98 (ss) | 5.11, 5.21, 5.01 | 4.91, 4.96, 4.88 | 216.1 |
| 2 units | -12.06 (ss) | 3.80, 3.89, 3.72 | 3.57, 3.61, 3.55 | 226.4 |
| 4 units | -9.46 (ss) | 2.93, 3.01, 2.86 | 2.66, 2.69, 2.65 | 246.9 |
| 4 units, bias units at L = 4 µm, sinks at gm/ID 8 | -4.44 (ss) | 1.37, 1.40, 1.37 | 1.27, 1.30, 1.26 | 246.9 |

Each line is `signoff sim signoff/fdota.toml trim --samples 40 --schematic` on the schematic of that design, and the prediction is the sizing report's of the time, from the kit's mismatch coefficients. The mean is -0.23 to -0.43 mV.

The sizing report lists each instance's share of σ(cmc - vbn_ref). A current error is the instance's share of its branch current times its relative error, referred to the sinks' gate through their gm/ID, and a sink's share is its gate-voltage error. The predictions up to four units held the threshold and current-factor terms only and lay 8% to 11% under the samples. The kit's mismatch models also draw one W and one L for each instance whatever its m (sg13g2_moshv_mod_mismatch.lib, dw and dl of 3 nm), so those terms do not shrink with the unit count. With them, the report now weighs the L term by the slope of the current against L from the tables, and at four units it gives 2.83, 2.90 and 2.78 mV against the 1000-seed σ of 2.90, 2.99 and 2.81 mV. The untrimmed offset takes the same instance error, so its prediction rose from 0.71, 0.71 and 0.70 mV to 0.76, 0.77 and 0.75 mV, against 0.78, 0.78 and 0.79 mV over the 400 seeds of doc/trim_mc.md. σ of the DAC's MSB step is summed unit by unit and still leaves out the one W and L of each bit. At four units the replica tail took 1.9 mV of the 2.9 mV at ss, the replica M4 1.25 mV (0.75 mV of it from its one L), the replica M10 1.13 mV and the tail 1.0 mV. The bias units then went to L = 4 µm, which halves the tail terms, and the sinks to gm/ID 8, which divides every current term by 1.6 and gives the replica M10 three times the area:

| Instance, share of σ(cmc - vbn_ref) at ss | before, mV | after, mV |
|---|---|---|
| XMR4, replica M4 | 1.249 | 0.772 |
| XMR3, replica tail | 1.920 | 0.578 |
| XMR10, replica M10 | 1.130 | 0.607 |
| XM3, tail | 1.001 | 0.303 |
| XM4 and XM5, folding sources, each | 0.514 | 0.318 |
| XM10 and XM11, sinks, each | 0.414 | 0.218 |
| XMRD, replica DAC share | 0.066 | 0.041 |
| root sum of squares | 2.899 | 1.300 |

Both columns are the sizing report of today's code, the first on the design with four replica units and bias units at L = 2 µm. benches/xbudget.py checks these shares a second way (see the cross-check table): on nominal models it moves each mismatch parameter of each device by one σ in turn, as the kit's models would draw it, and takes the root sum of squares of the shifts of cmc - vbn_ref. In `make crosscheck` every other device of the block adds less than 0.02 mV there at each corner. The larger units add gate area (XMR3 from 33 to 139 µm², XMR10 from 43 to 139 µm², and 966 µm² more in the tail, the sinks, the ibias diode and the two pulls that must match them), and, drawn by the mirror command as a stand-in for the cells to come, the sink array's groups 8:8:4 grow from 1675 to 2570 µm² and the bias array's 16:2:2:2:4 from 1765 to 3533 µm².

tests/trim.rs runs the same deck with plain ngspice on a stand-in for fdota (tests/cases/fdota_standin.spice), whose output at each code is set by parameters: codes and residuals against the nearest code worked by hand in both signs, the final choice of c and of c + 1, both range ends just inside and just past vos_max, a DAC with its MSB group at 8 units, an .op that cannot converge, a servo miss and a missing subcircuit.

`make crosscheck-servo` runs xtrim and then the trim bench at tt with an offset source vos_in in series with inp. scripts/crosscheck.py checks that:

- the step from code 16 to 17 is within 20% of 2 Iu / gm1 from the .op (one step moves one unit from xn to xp);
- offsets of +2.0 mV and -2.0 mV give the code nearest zero by hand from the printed vos_before and that step, with |vos_after| at most half a step plus 0.05 mV;
- 16.5 steps give code 0 and a residual of one step, which passes because one step is below vos_max;
- offsets that leave the end codes 0.05 mV inside and 0.05 mV past vos_max give trim_ok 1 and 0, at both ends.

Over mismatch, `make trim-mc SEEDS=N` runs the bench for N seeds at each corner through `signoff sim signoff/fdota.toml trim --samples N --schematic` and writes doc/trim_mc.md with the yield, the spread of the offset before and after trim and histograms in doc/trim_mc_tt.svg, _ss.svg and _ff.svg. `make trim-seeds` records the row's own 40 seeds in doc/trim_seeds.csv, which the sizing report sets beside its predictions of the step and of σ. scripts/trim_mc.py checks its own σ against the one signoff prints and refuses a run log with a figure missing, garbled or printed twice; tests/trim_mc.rs runs it with a stand-in for signoff. It also sets the mean, σ and mean ± 3σ of cmc - vbn_ref beside the sizing report's σ. doc/trim_mc.md names the sha256 of the schematic that it was made on, which is today's. Over its 400 seeds σ of cmc - vbn_ref is 1.28, 1.31 and 1.27 mV at tt, ss and ff, the mean -0.38 to -0.39 mV, and mean - 3σ -4.22, -4.31 and -4.19 mV; the sizing predicts 1.27, 1.30 and 1.26 mV. Earlier runs of 1000 seeds gave σ of 5.04, 5.15 and 4.93 mV with one unit per replica device and 2.90, 2.99 and 2.81 mV with four.

### DAC transfer

benches/dac.sp holds the block in unity-gain feedback with its inputs at vcm and the trim bench's servo on cmc, and runs one .op at each code from 0 to 31 on nominal devices. It prints dac.step_mv, the output at code 31 less that at code 0 over 31, which is the mean step referred to the input, and dac.dnl_lsb for each of the 31 steps, the step over the mean step less one. signoff judges every printed value against ±0.5 LSB (row dac_dnl), so the bench picks no worst. An .op that fails, a servo miss or equal outputs at codes 0 and 31 stop the run with an error.

| Figure, schematic | tt | ss | ff |
|---|---|---|---|
| dac.step_mv, mV | 0.285 | 0.333 | 0.238 |
| dac.dnl_lsb, least to greatest | -0.0016 to +0.0011 | -0.0020 to +0.0011 | -0.0013 to +0.0010 |

These are the figures of `signoff run signoff/fdota.toml --only spec`. The step was 0.311, 0.356 and 0.269 mV while the bias units had L = 2 µm: the DAC's reference sink, at about 2.3 V of VDS against the ibias diode's 0.8 V, then carried 2.30 µA for its 2 µA at ff, and at 4 µm it carries 2.02 µA (an .op on nominal devices). Over mismatch the sizing report predicts σ of the MSB step (code 15 to 16) of 0.091 to 0.127 LSB, which this bench does not see.

The planted fault msb_half_units (tests/faults/msb_half_units.patch) halves the MSB group in the sizing. The DAC then has 23 units, so the mean step is 46/31 of the two-unit step and the step from 15 to 16 is -14 units: by hand -10.43 LSB there and +0.348 LSB at every other step. On a patched copy the bench printed -10.43 LSB and +0.347 to +0.349 LSB at each corner (`signoff sim signoff/fdota.toml dac --schematic`), and signoff's faults check holds the fault msb_half_units_dnl failing dac_dnl on the schematic. The same patch does not fail trimmed_offset, because the faulty DAC still covers ±11.5 steps, beyond every seed, so that fault stays on signoff/pending as fdota:faults:msb_half_units.

`make crosscheck-servo` compares dac.step_mv at tt with 2 Iu / gm1 from the .op of xtrim, within 20%. tests/dac.rs runs the deck with plain ngspice on the stand-in of the trim tests:

- equal steps print 0 LSB for every step;
- single steps worked by hand to 0.49 and 0.51 LSB print so within 0.005, and every other step -0.016 and -0.017;
- a step backwards at the first and at the last step prints -2.069 LSB there;
- the MSB group at 8 units prints -10.435 and +0.348;
- an .op that cannot converge at code 0, 17 or 31, a servo 10.3 mV off and a flat transfer stop the run with no figure.

### Corner crossings

signoff/crossings.toml includes signoff/fdota.toml and adds four crossings that the operating range allows beyond the specification's corners: ss at -40 °C and 3.0 V, ff at 85 °C and 3.0 V (passives typical at both), ss at 85 °C and 3.0 V with bcs resistors and capacitors, and ff at -40 °C and 3.6 V with wcs ones. `make crossings` runs op, loop, cmloop, noise, step and dac on the schematic at each crossing and the trim bench on 10 samples of seed 8086, each crossing in run folders of its own under build/crossings, and scripts/crossings.py writes doc/crossings.md. For each row it takes the value with the least margin to its limits at each crossing and names the worst crossing. It also sets the op bench's DC gain from two .op points beside the loop bench's, and gives the spread of the trim samples.

On the schematic every row is met at every crossing and every trim sample finds its operating point (doc/crossings.md). The least margins are the swing's 0.44 Vpp, the noise's 3.8 nV/√Hz and the loop gain's 21.0 dB, all at ss, 85 °C with bcs passives, and cm_error's 6.9 mV at ff, -40 °C with wcs passives. The op bench's DC gain lies within 0.01 dB of the loop bench's at every crossing. Before the mends above, the trim bench lost 2 of 10 samples at ss, -40 °C and 3.0 V, and the cmloop bench read 92.8° from a crossing at 238 Hz at ss, 85 °C with bcs passives.

tests/crossings.rs runs scripts/crossings.py on two made-up crossings (tests/cases/crossings): worst values and worst crossings with unequal values in both orders, values on each limit and just past it, a yield just under 0.95, a row with no value and a trim sample stopped by an error (both written and failing), and missing or garbled values, sample logs and op logs, which fail with no table. The study runs on the schematic only. The run on the extracted block waits for the layout (signoff/pending, unbuilt:study:crossings), and the area row has no bench to run.

## fdota placed

`block fdota` places the block from the same description that gives its netlist, and writes build/fdota/fdota.gds, fdota.lef and the floorplan report floorplan.md (committed as views/fdota.lef and doc/fdota_floorplan.md, which signoff's rebuilt check compares). The floorplan is fixed code in src/fdota/floorplan.rs. Every cell and every row of loose units is centred on one vertical axis, stacked from the vdd edge down:

| Level | Parts | Well |
|---|---|---|
| 1 | row bias_p: XMB2, XMR4 (4 units), XMB4, XMB5 | NWell band |
| 2 | trim_dac | NWell band |
| 3 | src_p, with the steering switches XSP0 to XSP4 left of it and XSN4 to XSN0 right of it | NWell band |
| 4 | casc_p | NWell band |
| 5 | pair_in in its p+ guard ring (pair_in_ring, drawn by the ring code) | substrate |
| 6 | bias_n | substrate |
| 7 | row bias_n: the replica input device XMR2 (16 units), XMB6, XMDN | substrate |
| 8 | casc_n | substrate |
| 9 | sink_n | substrate |
| 10 | cmfb_caps | substrate |
| 11 | the trim and clock inverters' NMOS, with the CMFB switches XT1N, XT2N, XT5N, XT6N left and their partners right | substrate |
| 12 | the inverters' PMOS, with the CMFB switches' PMOS in the same order | own NWell each |

Each row of loose units is a structure of its own (fdota_row_NAME) with a dummy of the end unit's size at both ends, one ThickGateOx and pSD over its units, a gate contact on each unit and a closed body ring, as a pair row has. A p-side row and its partner row sit at mirrored places beside the part in the middle, each unit at the mirrored x of its partner. A tie strip runs across the block above and below every level, n+ in the NWell band and p+ below it, with a Metal5 strap over it, tied down by via stacks from Metal1 to Metal5 every 10 µm from the axis. A stack whose pads would come within 0.4 µm of a pin of another net is left out, which on the bottom vss strip is the one on the axis, under vcm. Metal5 bars at both sides join the straps of each rail, and the top and bottom straps are the vdd and vss pins. No Metal5 crosses cmfb_caps, whose bottom plates are Metal5. inp and outp are Metal3 pins on the left edge, at the height of pair_in's inp and casc_n's outp, with inn and outn as their mirror images on the right; ibias, trim[4], trim[3], phi1, vcm, phi2, trim[2], trim[1] and trim[0] are Metal4 pins along the bottom, 4 µm apart with vcm on the axis. xp and xn are labelled on pair_in's ports, cmc and vbn_ref on sink_n's, each on a top-cell shape over the port. The cells are placed as label-free copies, so labels stand in the top cell alone.

The placed block is 94.18 by 416.09 µm, 39,187 µm² (doc/fdota_floorplan.md, `make cells` at this commit), against the area row's 40,000 µm². Until the block is routed and passes lvs, fdota's layout and LEF stay empty in signoff/fdota.toml ([vars] fdota_layout and fdota_lef), so the main run keeps every row on the schematic. `make placed` sets them for one run:

    signoff run signoff/fdota.toml --only drc,lef -D fdota_layout=build/fdota/fdota.gds -D fdota_lef=build/fdota/fdota.lef --out build/signoff/fdota_placed
    python3 scripts/placed.py build/signoff/fdota_placed/report.json

and the stage fails on any failed item, on a run that judged no fdota item and on any verdict but PARTIAL. The kit's DRC deck takes 9 to 10 s for all cells and the block on two cores.

`block` refuses a floorplan in which two items overlap, a pin leaves the block's edge, touches the top cell's metal of another net or has an unknown layer, a port has no pin, or an item of NMOS devices lies in the NWell band, naming both parts in one line, and it refuses a block in which any N+ Activ in the substrate lies more than 20 µm from a pSD tie (LU.b), with nothing written. tests/floorplan.rs edits the placed floorplan into each of these (a pin on a strap abutting it and 5 nm from it among them), holds the stacks clear of a pin 0.4 µm from their pads and drops one 5 nm nearer, reads that no signal pin of the placed GDS touches other metal of the top cell, measures the block's latch-up reach (ties and Activ at 20.000 and 20.005 µm, unequal reaches in both orders, no tie at all) and holds that a small block of two cells whose labels g lie on different nets, and the placed block itself, carry labels in the top cell only. tests/placed_stage.rs reads hand-written reports in tests/cases/placed_stage and runs `make placed` on a copy of the placed block with one Metal1 square of 100 nm, which fails drc (M1.a and M1.d) and lef.

### Critical nets

For xp, xn, the cascode sources sp and sn, cmc, tail, outp and outn, the floorplan report gives the half-perimeter of the smallest box that touches every pin of the net, and that length times the capacitance per µm of a wire of the kit's least width on Metal3 (0.0920 fF/µm) and on Metal4 (0.0918 fF/µm), from CPERSQDIST and EDGECAPACITANCE of the kit's technology LEF. tests/floorplan.rs works both by hand: 1.2e-5 pF/µm² × 0.2 µm + 2 × 4.48e-5 pF/µm, and pins 10 µm and 4 µm apart.

| Net | Half-perimeter, µm | Metal3, fF | Sizing's wiring, fF |
|---|---|---|---|
| xp, xn | 110.4 | 10.2 | 11 |
| sp, sn | 51.4 | 4.7 | 5 |
| cmc | 142.6 | 13.1 | none |
| tail | 50.9 | 4.7 | none |
| outp, outn | 301.6 | 27.7 | 100 |

The sizing assumed no wiring on the folding nodes and the cascode sources, so specs/fdota.toml now adds 11 fF to each folding node and 5 fF to each cascode source in the predictions. The predicted folding-node pole falls from 172 to 167 MHz at tt and the phase margin from 71.9 to 71.4°; the schematic itself does not change. No prediction reads cmc's or the tail's wiring: cmc is held by Cc+ and Cc- (800 fF).

doc/fdota_floorplan.svg is drawn from build/fdota/placement.json by scripts/floorplan_svg.py (`make floorplan`, which `make views` runs): each item and each unit as a labelled box, the axis, the NWell, the ring, the taps, the straps and the pins. tests/floorplan_svg.rs draws a small hand-written placement (tests/cases/floorplan) and rebuilds the committed drawing byte for byte.

## Layout checks

Extraction cannot tell whether the groups of a matched cell share a centroid, whether its rows end in dummies or whether its tie ring is closed, so `make check` runs three checks of our own: centroid and dummies on every matched cell (the six core cells, trim_dac and cmfb_caps), and ring on the transistor cells and the ring cells. They are KLayout Python scripts that read the built GDS, never placement.json, so a fault in the tiler's placement or in its GDS writer is seen either way:

    klayout -zz -r checks/centroid.py -rd gds=build/fdota/cells/pair_in/pair_in.gds
    klayout -zz -r checks/dummies.py -rd gds=build/fdota/cells/pair_in/pair_in.gds
    klayout -zz -r checks/ring.py -rd gds=build/pair_in_ring/pair_in_ring.gds

The cell is flattened and its MOS devices are extracted by klayout.db with the kit's layer numbers (sg13_lv and sg13_hv, nmos and pmos, told apart by pSD, NWell and ThickGateOx), and so are its cap_cmim capacitors: the MIM, with its top plate reached through Vmim on TopMetal1 and its bottom plate on the Metal5 under it. Nets take their names from the labels on the pin and text datatypes of Metal1 to TopMetal2. A device whose gate, source and drain sit on one net is a dummy, and so is a capacitor with both plates on one net. The other devices fall into groups by model, gate net and the pair of source and drain nets, so the A and B units of pair_in form two groups; capacitors group by their top and bottom nets, and a capacitor's position and area are its MIM's. A row is a run of devices whose channels overlap in y.

| Check | Rule | Figure printed |
|---|---|---|
| centroid | Each group's centroid lies within 0.1 unit pitch of the common centre in x and in y. A one-unit group therefore has to sit on the centre position. | each group's offset in unit pitches, the worst group, and the largest distance between two group centroids |
| dummies | Every row begins and ends with a dummy. | each row's first and last device |
| ring | The outermost tie ring's Activ and the Metal1 on it each form one closed loop, every device lies inside it, each of its four sides has contacts under Metal1, and its Metal1 carries one label. | the ring's kind, size and box, the devices inside, the contacts on each side, its net |

The common centre is the centroid of all matched devices, weighted by channel area. The unit pitch in x is the most common step between neighbouring devices of a row, and in y the most common step between rows (the x pitch where there is one row). Each check prints one line per finding and a last line with PASS or FAIL, and exits non-zero on FAIL. A missing or unreadable GDS, a cell with neither a MOS device nor a capacitor, a terminal or plate on an unlabelled net and a net with two labels are failures of both checks, and a cell with fewer than two groups fails the centroid check.

The ring check takes as the ring the tie Activ (Activ that touches no GatPoly, p+ outside NWell or n+ inside it) whose bounding box is the largest, so in a ring cell it judges the guard ring. A loop is closed when the polygon has a hole, and a device lies inside when its channel lies in the holes. A cell with no tie Activ fails, and the check does not ask for labels on device terminals. tests/ring_check.rs runs it on cases drawn from tests/cases: closed p+ and n+ rings pass; a ring without one side, with a gap of one contact pitch in Activ only or in Metal1 only, without contacts on one side, without a label or without a device fails; a device 0.1 µm outside the ring fails and one 0.1 µm inside passes; an open outer ring around a closed inner ring fails, and an open inner ring inside a closed outer ring passes, because only the outer ring is judged. tests/ring.rs runs it on the ring cells that the tiler builds.

The planted fault tests/faults/ring_cut.patch leaves the right side out of the ring drawing, so every pair, mirror and ring cell loses one side. signoff's faults check shows that `make check` then fails with the ring check's finding on pair_in_ring.

The centroid and dummies checks are tested by `cargo test` (tests/checks.rs) on small layouts that tests/draw_case.py draws from the descriptions in tests/cases, and on pair cells that the tiler builds. For the four-unit AABB row the centroid check prints each group 1.000 unit pitch from the centre and the two centroids 2.000 unit pitches apart, as the hand calculation in tests/cases/aabb.case gives. The capacitor cases draw the block's split order, which passes, and the same array without the split, four one-unit capacitors in a 2 by 2 block, which fails with each group 0.500 unit pitch off in x and in y, as tests/cases/caps_one_unit.case works out by hand; plates without a MIM and a plate net without a label or with two fail as well. The planted fault tests/faults/pair_aabb.patch makes the pattern code write AABB where a row of ABBA is asked. pair_in then reads AABB over BAAB, and signoff's faults check shows that `make check` fails with each group of pair_in 0.500 unit pitch off the centre in x.

### Placed block

The block's GDS, build/fdota/fdota.gds, places label-free copies of the signed-off cells under their own names and rows of its own loose transistors (fdota_row_NAME). `make placed-checks` judges each of them by name, never the top cell as a whole, and runs every check before the verdict:

    klayout -zz -r checks/xor.py -rd gds=build/fdota/fdota.gds -rd cell=pair_in -rd against=build/fdota/cells/pair_in/pair_in.gds
    klayout -zz -r checks/centroid.py -rd gds=build/fdota/fdota.gds -rd cell=pair_in -rd labels=build/fdota/cells/pair_in/pair_in.gds
    klayout -zz -r checks/dummies.py -rd gds=build/fdota/fdota.gds -rd cell=fdota_row_steer -rd labels=none

| Check | Cells | Rule |
|---|---|---|
| xor | the eight block cells and pair_in_ring | The flattened copy and the signed-off GDS's top cell, which must have the copy's name, hold the same shapes on every layer and datatype. Texts are ignored. |
| centroid, dummies | the matched cells | As for the cell alone, with the texts of its signed-off GDS copied onto the copy. |
| ring | the transistor cells and pair_in_ring | The same. |
| dummies, labels=none | every row of floorplan.rows in build/fdota/placement.json | Every row begins and ends with a device whose gate, source and drain are one extracted net. |
| symmetry | the block | Every item on the axis is centred on it, every mirrored pair of units sits at exactly mirrored x with the p side left, and xn, inn and outn are the exact mirror images of xp, inp and outp, from the GDS against the placement description, with no tolerance. |

The xor check prints one line per layer, with the area and extent of any difference in µm. A missing or unreadable GDS, a missing cell or a signed-off top cell of another name fails with one line. The labels are copied in memory only, and a labels GDS whose top cell is not the checked cell fails. Net names in a row without labels are KLayout's own ($12), and only the dummies check accepts labels=none. A placement description without floorplan rows fails the stage.

tests/placed_checks.rs runs these checks on cells that tests/cases/placed/draw.py draws: an equal copy passes xor, flattened or not, and a copy with one Metal1 strap moved by 5 nm (two slivers of 0.009 µm²) or with a Metal2 square that the cell does not use fails. The copy of an ABBA row passes centroid with its own labels and the same geometry labelled AABB fails with each group 1.000 unit pitch off, while the copy without labels fails. A row of tied dummies at both ends passes dummies with labels=none and a row ending in a unit fails. The test also runs the Makefile stage on these cells.

tests/symmetry.rs runs checks/symmetry.py on a small stand-in block that tests/cases/symmetry/draw.py draws in variants: a mirrored unit, a p-side unit or an n-side unit moved by 5 nm, a cell on the axis moved by 5 nm in the GDS and the placement or in the GDS alone, a cell placed mirrored, p sides listed across the axis, and a missing or garbled GDS or placement, a placement without a floorplan or an axis, and a block that the GDS lacks, each of which fails. It also runs the check on the placed block.

### Match stage

Geometry alone cannot show that the two nets of a differential pair carry the same parasitic capacitance, so `make check` (and `make match` alone) extracts each cell with a differential pair through signoff and compares the pairs that its placement description lists:

    signoff extract signoff/fdota.toml pair_in
    python3 checks/match.py build/extracted/pair_in.spice --placement build/fdota/cells/pair_in/placement.json

A net's capacitance is the sum over the net and its pieces (NET__anything). Each pair is compared in total and neighbour by neighbour, and each comparison passes when the two values agree within 2% of the larger or 1 fF, whichever is larger. For every other net N that couples to either side, C(p, N) is compared with C(n, N'). N' is the partner of N when N is one side of a pair of the same cell, and N itself otherwise. An input pair needs this, because each gate couples mostly to the drain on the other side (C(inp, xn) against C(inn, xp)). A neighbour that couples to one side only is compared with zero. The coupling between p and n is one capacitor and is not compared.

The check prints each pair's totals, a line for each neighbour that misses and the worst neighbour of each pair. It ends with the worst pair in total and a PASS or FAIL line that counts the pairs that miss in total and those that miss to a neighbour, and exits 1 on a miss. A missing file, a netlist without .subckt or .ends, a capacitor line that it cannot read, a net that is on no capacitor and a placement without usable pairs stop it with exit 2. A placement that gives a net two partners, or a pair net that would read as a piece of another (inp__1 beside inp), is refused as well.

tests/match.rs runs it on hand-written netlists in tests/cases/match. The cases cover totals and neighbours just inside and just past the 1 fF floor and the 2% share, with the larger value on either side, pairs exactly on each bound, and totals and couplings of nets in pieces worked out by hand. They also cover the worst pair and the worst neighbour in both orders, a neighbour that is one side of a pair, a neighbour on one side only, four couplings taken from the extraction of cmfb_caps, and each kind of input that cannot be judged.

| Cell | Pair | p side, fF | n side, fF | Apart, fF | Bound, fF |
|---|---|---|---|---|---|
| pair_in | inp/inn | 84.770 | 84.719 | 0.051 | 1.695 |
| pair_in | xp/xn | 79.004 | 79.086 | 0.082 | 1.582 |
| src_p | xp/xn | 27.442 | 27.451 | 0.009 | 1.000 |
| casc_p | xp/xn | 26.919 | 26.966 | 0.047 | 1.000 |
| casc_p | outp/outn | 24.630 | 24.650 | 0.020 | 1.000 |
| casc_n | sp/sn | 23.629 | 23.676 | 0.047 | 1.000 |
| casc_n | outp/outn | 21.516 | 21.539 | 0.022 | 1.000 |
| sink_n | sp/sn | 35.723 | 35.742 | 0.019 | 1.000 |
| pair_in_ring | inp/inn | 84.761 | 84.708 | 0.053 | 1.695 |
| pair_in_ring | xp/xn | 79.004 | 79.086 | 0.082 | 1.582 |
| src_p_ring | xp/xn | 27.440 | 27.449 | 0.009 | 1.000 |
| cmfb_caps | c0_top/c3_top | 18.365 | 18.322 | 0.043 | 1.000 |
| cmfb_caps | c0_bot/c3_bot | 21.668 | 21.652 | 0.016 | 1.000 |
| cmfb_caps | c1_top/c2_top | 20.309 | 20.309 | 0.000 | 1.000 |
| cmfb_caps | c1_bot/c2_bot | 20.094 | 20.092 | 0.002 | 1.000 |

The worst neighbour of each pair is given below. Where the neighbour is one side of a pair, the n side's value is taken to its partner.

| Cell | Pair | Neighbour of p | Neighbour of n | p side, fF | n side, fF | Apart, fF | Bound, fF |
|---|---|---|---|---|---|---|---|
| pair_in | inp/inn | xp | xn | 0.725 | 0.662 | 0.063 | 1.000 |
| pair_in | xp/xn | tail | tail | 31.295 | 31.439 | 0.144 | 1.000 |
| src_p | xp/xn | vdd | vdd | 13.674 | 13.777 | 0.104 | 1.000 |
| casc_p | xp/xn | vbn_ref | vbn_ref | 4.594 | 4.745 | 0.152 | 1.000 |
| casc_p | outp/outn | vdd | vdd | 5.643 | 5.767 | 0.124 | 1.000 |
| casc_n | sp/sn | vbn_ref | vbn_ref | 4.282 | 4.434 | 0.152 | 1.000 |
| casc_n | outp/outn | vss | vss | 5.205 | 5.268 | 0.064 | 1.000 |
| sink_n | sp/sn | vbn_ref | vbn_ref | 0.521 | 0.533 | 0.012 | 1.000 |
| pair_in_ring | inp/inn | xp | xn | 0.725 | 0.662 | 0.063 | 1.000 |
| pair_in_ring | xp/xn | tail | tail | 31.295 | 31.439 | 0.144 | 1.000 |
| src_p_ring | xp/xn | vdd | vdd | 13.739 | 13.838 | 0.099 | 1.000 |

| cmfb_caps | c0_top/c3_top | c3_bot | c0_bot | 2.840 | 2.824 | 0.016 | 1.000 |
| cmfb_caps | c0_bot/c3_bot | c3_top | c0_top | 2.824 | 2.840 | 0.016 | 1.000 |
| cmfb_caps | c1_top/c2_top | untied_substrate | untied_substrate | 3.753 | 3.776 | 0.023 | 1.000 |
| cmfb_caps | c1_bot/c2_bot | c1_top | c2_top | 2.968 | 2.955 | 0.014 | 1.000 |

The figures are `make match` on this commit, and bias_n has no pair. cmfb_caps' four pairs lie 0.043, 0.016, 0.000 and 0.002 fF apart in total. Before its channel was its own mirror image they missed: 2.76, 1.09 and 1.12 fF apart in total for the top plates of c0/c3, the bottom plates of c0/c3 and the top plates of c1/c2, and C(c0_bot, c3_top) was 4.524 fF against C(c3_bot, c0_top) 0.247 fF. A cell listed in the Makefile's MATCH_MISSES would be printed as a miss without failing the stage; none is listed.

### Antenna stage

signoff's drc leaves the kit's antenna rules out, while the specification asks for no error on the full deck. `make check` (and `make antenna` alone) therefore runs the kit's antenna deck on every built cell:

    python3 checks/antenna.py build/trim_dac/trim_dac.gds --run-dir build/antenna/trim_dac

checks/antenna.py runs the kit's run_drc.py with --antenna_only, prints one line per violation with its rule and the gate's box, and ends with PASS or FAIL. It fails on any violation, and also when the GDS or the deck is missing, the run exits non-zero or passes 1200 s, or the result database is missing, unreadable or lacks any of the 31 rule categories that the deck writes. A run cut short can exit 0 and report no violation, and the missing categories show it. tests/antenna.rs runs the script on two cells that tests/cases/antenna/draw.py draws: one sg13_hv_nmos gate with a 300 µm Metal1 strap, which fails every Ant.b rule with a ratio of 333 against 200 (150 µm² of Metal1 over 0.45 µm² of gate, by hand as by the deck), and the same gate with straps of 184 µm (ratio 204, fails), 176 µm (196, passes) and 4 µm (passes). Stand-in decks in those tests cover a run without a database, a garbled database, a deck cut short and a run past its time limit.

## Layout of the repository

| Path | Contents |
|---|---|
| src/ | the tool: command line, patterns, placement description, leaf cache, rings, writers, the pin rules; src/fdota/ holds fdota's design inputs, sizing, predictions, report, flat schematic, cells and the block's placement description and netlist |
| scripts/ | the KLayout script that draws one PCell, the stage timer, the cross-check, the trim Monte Carlo report, the corner crossing table, the flat against hierarchical comparison, the floorplan drawing and the reader of the placed stage's report |
| specs/ | fdota's design inputs |
| tables/ | the gm/ID tables and their generator |
| benches/ | the ngspice benches, the cmloop edit, the netlist reader, the runner of the benches that read devices by name and the step bench's post script |
| checks/ | the layout checks (centroid, dummies, ring, xor, symmetry, KLayout Python), their device extraction (devices.py), the antenna stage (antenna.py) and the match check (match.py) |
| views/ | committed SPICE and LEF views, and fdota's schematic |
| signoff/ | fdota.toml, the copied specification and the open list |
| doc/ | the project's design review, fdota's sizing report, the trim seeds and the reordering floors, and a report for each step in doc/reports |
| tests/ | cargo tests of the command line, the layout checks, the benches and the cross-checks; cases in tests/cases, planted faults in tests/faults |
