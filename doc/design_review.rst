Design review
=============

The document "Design review of the plan" lists nine failing cases that it found in the plan by reading and by hand calculation, before any design work. This table follows each of them to the fix in the design and to the test or run that shows it. A row whose test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The pair and the trim DAC had no body ties. The kit's DRC flags n+ Activ more than 20 µm from a pSD tie (LU.b) and LVS sees floating bulks, so CI would fail from the first landing.
     - high
     - Every command draws the ties of its own devices, and one module (src/ring.rs) draws every closed tie ring. ``pair`` surrounds its row with a closed tie ring on Metal1, which is also the rail port and the rail of the dummies: p+ on vss for NMOS, n+ on vdd inside one NWell for PMOS. ``mirror`` closes a ring around its array and runs a tie strip between every two rows, n+ inside one NWell for PMOS and p+ for NMOS. ``ring`` adds a closed guard ring around a built cell.
     - ``signoff run signoff/fdota.toml`` in CI, where drc and lvs pass on pair_in, pair_p, trim_dac, pair_in_ring and pair_p_ring by themselves. The ring check of ``make check`` holds each of those rings closed in Activ and Metal1 around every device, and the fault ring_cut shows it failing when a side is left out. The cargo tests ``no_nmos_activ_is_far_from_the_ring`` (pair, m = 16) and ``every_unit_lies_within_20_um_of_a_tie`` (an NMOS mirror of 127 units) bound the distance.
   * - R2
     - CI was budgeted on 8 cores. On 2 cores the simulations alone would pass the 60-minute limit once fdota is laid out.
     - high
     - The budget is kept in core-minutes for 2 cores. Extraction is "c". Fault copies reuse the cached PCells.
     - .ci/run prints the wall time of each stage. The two-core run of each step is recorded in its report (doc/reports/). The start-up transients and fault copies are not built yet.
   * - R3
     - cmloop had no operating point after the break, and with "rc" an edit keyed on cmc alone moves only some of the gates.
     - high
     - The servo feeds the capacitor side of the break. The edit moves every gate on cmc and cmc__* and fails unless the moved width is M10 plus M11.
     - tests/cmloop.rs runs the edit on small netlists (``every_gate_on_the_pieces_moves_and_nothing_else`` with gates on cmc, cmc__1 and cmc__2, ``a_netlist_without_cmc_is_refused``, ``a_width_off_the_schematic_is_refused``, ``width_just_inside_passes_and_just_past_fails_on_both_sides`` and ``garbled_or_opaque_netlists_are_refused``), and ``a_failed_simulation_fails_the_bench`` shows the bench failing when ngspice does. cmloop ran on the schematic at tt, ss and ff with an operating point at each (84.0° at worst, at ss, with the CMFB capacitors of 400 fF). The extracted runs come with the layout.
   * - R4
     - Device look-ups such as @m...[gm] inside a sign-off deck void the run once the netlist is extracted.
     - high
     - No deck that signoff runs reads a device by name. Cross-checks run through ``signoff sim ... --schematic``.
     - The cargo test ``signoff_decks_read_no_device`` (tests/decks.rs) scans every deck that a row of the specification uses, and ``a_deck_with_a_lookup_is_caught`` shows that it finds the lookup in tests/cases/lookup_deck.sp. The cross-check bench benches/xcheck.sp reads devices, is used by no row, and runs only in ``make crosscheck`` through ``signoff sim ... --schematic`` at tt. The extracted runs come with the layout.
   * - R5
     - The trim step follows gm1, so at ff the trim range shrinks to about ±2σ, and the search as planned leaves a whole step.
     - high
     - Codes c and c+1 are both run and the better kept. The sizing records Δ at every corner and sizes σ to 1.5 mV or less.
     - The sizing report doc/fdota_sizing.md gives the trim step and the untrimmed σ at tt, ss and ff from the kit's mismatch coefficients, and the trim range and residual conditions, which ``check_trim`` judges (unit test ``trim_conditions_hold_up_to_their_limits``). The trim bench (benches/trim.sp) compares codes c and c + 1 at the end of its search, and signoff runs it for the row trimmed_offset at 40 fixed seeds at tt, ss and ff on the schematic: trim_ok is 1 in every seed. The same report sets those seeds beside the predictions: σ of 0.75 mV against 0.72 mV, and a step of 0.320, 0.364 and 0.278 mV against 0.301, 0.354 and 0.249 mV. ``make crosscheck`` compares the step with 2 Iu / gm1 from the .op and the codes found at ±2 mV with the hand calculation, and tests/trim.rs checks the search on a stand-in whose output at each code is known. ``make trim-mc SEEDS=1000`` (doc/trim_mc.md) found trim_ok 1 in all 1000 seeds at each corner, with σ of 0.77 to 0.78 mV. The run after extraction comes with the layout.
   * - R6
     - The msb_half_units fault is caught only when three of 40 samples fall in its window.
     - medium
     - The design is not weakened to catch it. The sizing predicts the count, and an uncaught fault stays on the open list with its count.
     - signoff's faults check runs the 120 samples with tests/faults/msb_half_units.patch applied (the MSB group at 8 units in the sizing, so in the schematic and in trim_dac's arguments). trim_ok stays 1 in every seed at every corner, because with 23 units the DAC still covers 11.5 steps either way (3.69 to 4.69 mV) and no seed lies beyond 1.99 mV. The fault therefore stays on signoff/pending as fdota:faults:msb_half_units with that count. The dac bench (benches/dac.sp) catches the same patch on nominal devices as the fault msb_half_units_dnl (see C3).
   * - R7
     - Input noise at 10 kHz came to about 53 nV/√Hz against 30, with a 32 µm² pair.
     - medium
     - The pair grew to 8u/1u, m = 16, and the sinks M10 and M11 to L = 4 µm. The noise bench then measured 30.5, 35.5 and 25.1 nV/√Hz at tt, ss and ff, two thirds of the power from the pair's flicker noise, so the pair grew again to m = 32 a side. The loop bench rechecked the non-dominant poles (77.9° at worst).
     - The noise bench at tt, ss and ff on the schematic gives 22.7, 26.7 and 18.4 nV/√Hz. ``make crosscheck`` compares it with the estimate from the .op gm and the tables' flicker and white noise (22.7 nV/√Hz at tt, within 20%), and tests/crosscheck.rs holds that comparison to its tolerance on hand-made inputs (``noise_just_inside_passes_and_just_past_fails_on_both_sides``).
   * - R8
     - Four one-unit groups cannot share a centroid, and cap_cmim's terminals were out of the router's reach.
     - high
     - ``capa`` splits each capacitor into two half units. The kit's cmim PCell draws no pin shapes, so the plates are read from its Metal5 and TopMetal1, and via stacks take each plate down to a Metal2 port (TopVia1, Via4, Via3 and Via2).
     - ``signoff run signoff/fdota.toml`` passes cmfb_caps in drc, lvs, pex and lef, with each 400 fF capacitor drawn as two cap_cmim half units of 11.495u and every port on Metal2 through via stacks from Metal5 and TopMetal1. ``make check`` passes the centroid and dummies checks on it (every group +0.000 unit pitch from the centre), and the unsplit case tests/cases/caps_one_unit.case fails the centroid check with each group 0.500 unit pitch off (``one_unit_capacitor_groups_fail_by_the_hand_calculation``).
   * - R9
     - The crossing study read only supply current, which the mirrors hold even when a device leaves saturation.
     - medium
     - op also prints the DC gain from two .op points. The study runs op, loop and a 10-seed trim at each crossing.
     - benches/op.sp prints op.dc_gain_db from two operating points with ±10 mV in the feedback paths. ``make crossings`` runs op, loop, cmloop, noise, step, dac and a 10-seed trim at four crossings on the schematic, and doc/crossings.md sets the op bench's DC gain beside the loop bench's (within 0.01 dB at each). The run on the extracted block waits for the layout.

Second review
-------------

A second reading of the plan and the specification found the case below. Nothing was simulated for it, because the block does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - S1
     - Only the step bench runs the real switched-capacitor CMFB, and its figures feed stretch rows only. A slip that charges Cs to the wrong reference shifts the output common mode by about 1 V, and every binding row still passes, because the ideal servo sets cmc in the other benches. A pair current below the one that vbn_ref assumes leaves a smaller shift unseen too.
     - high
     - The clocked bench prints the output common-mode error against vcm after 20 clock periods, from cmc at 0 V and at vdd, at trim codes 0 and 31. A project goal holds each printed value to at most 10 mV at every corner.
     - benches/step.sp runs the integrator on the real clocks with no servo and prints the error at the end of phi1 and of phi2 of the 21st period, from cmc at 0 V and at vdd, at codes 0 and 31. On the schematic the worst of the eight values is 2.30, 1.30 and 3.63 mV at tt, ss and ff with the vbn_ref replica at four units (``signoff run signoff/fdota.toml``). The planted fault cs_to_vss charges Cs to vss; on a patched copy the same bench put the outputs 0.99 V to 1.07 V above vcm, and signoff's faults check runs it against cm_error on the schematic. ``make crosscheck-step`` moves the block's vcm by ±20 mV and finds the printed error moving by 20 mV within 2 mV. The run after extraction comes with the layout.

Review of the block layout
--------------------------

The section "Review of the block layout" of the same document was written after the first landing. It covers the block's layout and the replica bias of the CMFB, and lists four more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - B1
     - A trim DAC that dumps unused bits to vss moves each sink's current between codes 0 and 31, so no fixed vbn_ref holds the output common mode to 10 mV at both codes.
     - high
     - Each bit is steered between xp and xn. vbn_ref comes from a replica of the half output branch, with the replica M10 in sink_n's array.
     - The schematic steers each bit (views/fdota.spice), and trim_dac brings each group's drain out as a whole Metal2 track centred on the cell's axis. The step bench prints cm_error at codes 0 and 31 from both starts: the values at each corner of the schematic agree within 0.001 mV between the two codes (2.30 mV at worst at tt, 1.30 at ss, 3.63 at ff), so the steered DAC leaves the sink current alone. The op bench's supply current is 254.4 to 263.7 µA over both codes and the three corners. The row stays open on signoff/pending until the block is laid out.
   * - B2
     - Mirror-image routing could not be built with the CMFB capacitors beside the core, because outp or outn had to cross the axis.
     - high
     - The capacitor array and its switches sit on the axis, with p-side ports on the left and n-side ports on the right. The match is proven on the extracted netlist.
     - cmfb_caps puts the ports of c0 and c1 (Cc+ and Cs+) on its left edge and their partners' ports, as exact mirror images, on its right edge (tests/capa.rs). Not built yet: the match check and fdota's drc and lvs.
   * - B3
     - The block's own cells had no drc, lvs or centroid check, so an AABB order in src_p would pass.
     - medium
     - Every cell of the block is listed in signoff/fdota.toml and passes drc, lvs, pex, lef and the own checks by itself.
     - The six core cells (pair_in, src_p, casc_p, casc_n, sink_n and bias_n), trim_dac and cmfb_caps are listed in signoff/fdota.toml and pass drc, lvs, pex and lef there. ``make check`` runs centroid, dummies, ring, antenna and match on each, and every group of the core cells lies 0.000 unit pitch from its common centre. The planted fault pair_aabb shows the centroid check failing on pair_in at 0.500 pitch.
   * - B4
     - signoff's drc leaves the kit's antenna rules out, while the specification asks for zero errors on the full deck.
     - medium
     - ``make check`` runs the kit's antenna deck on every cell, and ``make test`` times it as its own stage.
     - checks/antenna.py on pair_in and trim_dac in ``make test``. tests/antenna.rs plants a gate with a 300 µm Metal1 strap (ratio 333 against 200) and sees it fail, and sees a run cut short fail.

Review of the core cells and the DAC transfer
---------------------------------------------

The section "Review of the core cells and the DAC transfer" of the same document was written after the sizing landed. It lists six more cases, of which C1, C2, C3, C5 and C6 are met here and C4 waits for the block's placement.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - A schematic written as one subcircuit per cell hides M10 and M11 inside sink_n, so the cmloop edit refuses the netlist and the cross-check's device paths no longer exist.
     - high
     - The cmloop edit follows cmc into subcircuit instances through their port maps and flattens only an instance whose port reaches gates and other terminals alike. The netlister writes build/fdota/devices.tsv beside the block's netlist, and xcheck, xtrim (through benches/named.py), xbudget and the cmloop edit take every device path from it. The schematic then became one subcircuit per cell.
     - ``gates_inside_subcircuits_move_through_their_ports`` and ``a_width_inside_a_subcircuit_one_unit_short_is_refused`` in tests/cmloop.rs; tests/named.rs and tests/netlist.rs; cmloop in ``signoff run`` and ``make crosscheck`` at tt on the hierarchical views/fdota.spice in CI. tests/block.rs flattens that netlist and finds every device of the flat schematic on the same nets through devices.tsv.
   * - C2
     - In a two-row pair whose second row is a letter swap of the first, AABB over BBAA shares one centroid, so pair_aabb is not caught.
     - medium
     - The second row is the pattern's complement from the same pattern code.
     - ``the_planted_aabb_order_leaves_the_two_row_pair_half_a_pitch_off`` in tests/cells.rs applies tests/faults/pair_aabb.patch to a copy of the pattern code and gets AABB over BAAB, 0.5 pitch off the centre. signoff's faults check holds pair_aabb failing ``make check`` with pair_in's g=inp group at -0.500 unit pitch.
   * - C3
     - With the MSB group at 8 units the trimmed-offset row does not fail, so nothing would fail under the fault until the layout.
     - medium
     - The dac bench, the row dac_dnl and the fault msb_half_units_dnl come before the layout, on the schematic.
     - benches/dac.sp runs every code from 0 to 31 and prints the DNL of each of the 31 steps. On the schematic the DNL lies within ±0.002 LSB at tt, ss and ff. With tests/faults/msb_half_units.patch applied the 15 to 16 step reads -10.43 LSB and every other step +0.347 to +0.349 LSB at each corner, against -10.43 and +0.348 by hand (``signoff sim`` on a patched copy), and signoff's faults check holds msb_half_units_dnl failing dac_dnl on the schematic.
   * - C4
     - Each fault copy rebuilds the block, so five faults and their builds pass the 45-minute aim on two cores once fdota is laid out.
     - medium
     - The two-core time of each step that adds to the block decides, and a run past 45 minutes is mended before more is added.
     - The two-core CI time in each step's report (doc/reports/). Today no fault copy extracts the block.
   * - C5
     - The vbn_ref replica ran single units at 10 - 5 + 0.25 µA, so its current and threshold errors put σ of the output common-mode error near 5 mV, while cm_error sees nominal devices only.
     - low
     - The trim bench prints cmc - vbn_ref for each sample, and the row cm_error_mc holds its mean ± 3σ within ±10 mV at every corner. The replica was scaled to four units per device at half the branch current (``[replica] units`` in specs/fdota.toml), which adds about 30 µA of supply.
     - The row cm_error_mc at 40 seeds on the schematic: -15.98 mV at ss with one unit per device, -12.06 mV with two and -9.46 mV with four (``signoff sim signoff/fdota.toml trim --samples 40 --schematic``). The sizing report predicts σ of 2.65 to 2.69 mV for four units against 2.86 to 3.01 mV in the samples, and ``make trim-mc SEEDS=1000`` gave 2.81 to 2.99 mV with a mean of -0.56 to -0.58 mV on that design. The margin that this left was found too thin for a redraw; see E1.
   * - C6
     - The dac bench had no servo on cmc and printed one worst DNL that it picked itself.
     - low
     - The dac bench uses the trim bench's servo and prints the DNL of each of the 31 steps, which signoff judges one by one.
     - tests/dac.rs runs the deck on a stand-in whose output at each code is set by parameters: equal steps, a largest step of 0.49 and 0.51 LSB by hand, a step backwards at either end of the range, the MSB group at 8 units, an .op that cannot converge, a servo miss and a flat transfer.

Review of the block placement plan
----------------------------------

The fourth review read the floorplan, the routing rules, the CMFB array at 400 fF and the three steps of placing the block, and found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - D1
     - Every port of a common-centroid row was a Metal2 strap across the axis, so a mirrored route onto xn landed on xp.
     - high
     - Each n-side pin is the exact mirror image of its p-side pin, and straps of a differential pair cross over at the axis.
     - The six core cells and the two ring cells: ``core_cells_and_the_ring_cells_have_mirror_image_pins`` in tests/cells.rs reads each committed LEF with src/pins.rs, and tests/pins.rs fails the earlier one-row, four-unit pair_in, whose da and db straps crossed the axis on tracks of their own. ``every_differential_strap_crosses_over_at_the_axis`` in src/pair.rs holds the crossovers. ``make match`` finds inp/inn 0.051 fF and xp/xn 0.082 fF apart in pair_in, xp/xn 0.009 fF apart in src_p, and every pair of casc_p, casc_n and sink_n 0.019 to 0.047 fF apart. cmfb_caps: ``every_n_side_pin_mirrors_its_p_side_pin`` in tests/capa.rs and ``the_capacitor_array_has_mirror_image_pins`` in tests/cells.rs, which lists its TopMetal1 5 nm off the axis as a miss. On the placed block, checks/symmetry.py (``make placed-checks``) holds every cell and row centred on the axis, the 13 mirrored pairs of loose units at exactly mirrored x and inn, outn and xn as the mirror images of inp, outp and xp, with tests/symmetry.rs moving a unit or a cell by 5 nm and a p-side pin across the axis. Not built yet: the match of cmfb_caps (its pairs miss by 1.09 to 2.76 fF).
   * - D2
     - On the flattened block the centroid check would judge every group against the block's centre, and same-named labels of different subcells could join nets.
     - high
     - The own checks run on each matched subcell by name, placed subcells are compared with their signed-off GDS, and the block places label-free copies.
     - ``make placed-checks``: checks/xor.py finds every copy in build/fdota/fdota.gds equal to its signed-off GDS, and centroid, dummies and ring pass on each copy by name with the signed-off labels (tests/placed_checks.rs). ``two_cells_whose_labels_share_a_name_keep_them_out_of_the_block`` and ``the_placed_block_has_labels_in_its_top_cell_alone`` in tests/floorplan.rs.
   * - D3
     - A clock edge coupled onto cmc moves the output common mode by the coupled charge over 800 fF.
     - medium
     - cmc and the array's inner nets are shielded by vss tracks, and each clock runs beside its complement.
     - Not built yet: the shield check.
   * - D4
     - The 0.1% agreement of flat and hierarchical figures is below what the step bench resolves on cm_error at ss.
     - medium
     - Each figure is compared within 0.1% or three times the difference of the flat schematic with its device lines reordered.
     - scripts/agreement.py with its tests (tests/agreement.rs). The floors of the reordered run are committed in doc/reorder_floor.csv, and all 96 figures of op, loop, cmloop, noise, step and dac at tt, ss and ff agreed (doc/reports/step14.md).
   * - D5
     - Setting fdota's layout before it is routed would drop the schematic items that cs_to_vss and msb_half_units are judged on.
     - medium
     - The layout enters through a variable that stays empty until lvs passes, and a stage of ``make test`` runs drc and lef on the placed block.
     - [vars] fdota_layout and fdota_lef of signoff/fdota.toml stay empty, and ``make placed`` runs drc and lef with them set to the placed block, failing on any failed item or a verdict but PARTIAL. ``a_placed_block_with_one_drc_error_fails_the_stage`` in tests/placed_stage.rs runs it on a copy with one Metal1 square of 100 nm.
   * - D6
     - ``mirror`` ties every source to the rail and every group to one gate, which is wrong for casc_p, casc_n and sink_n.
     - high
     - These cells are drawn by a matched array in which each group names its own nets.
     - ``pattern-tiler array`` and ``block fdota`` draw casc_p, casc_n, sink_n and bias_n with each group on its own nets. ``every_device_of_every_cell_matches_its_role`` in tests/cells.rs compares each cell's devices with the flat schematic's, and ``a_group_s_source_moved_to_the_rail_is_found`` fails when XM8's source moves from sp to vss.
   * - D7
     - The centroid and dummies checks found MOS devices only, so on cmfb_caps they would fail for want of devices.
     - medium
     - checks/devices.py also extracts cap_cmim: the MIM, with its top plate through Vmim on TopMetal1 and its bottom plate on the Metal5 under it. A capacitor groups by its two plate nets and is a dummy when both are one net.
     - ``make check`` passes cmfb_caps in both checks. tests/checks.rs passes the split order (tests/cases/caps_split.case), fails the unsplit 1:1:1:1 case with a centroid finding, finds the worst capacitor group in both orders, and fails plates without a MIM and a plate net without a label or with two.
   * - D8
     - The plan's order Cc+ Cc- Cs+ Cs- over Cs- Cs+ Cc- Cc+ shares one centroid, but its mirror image puts Cs- where Cc+ was.
     - medium
     - ``capa`` draws Cc+ Cs+ Cs- Cc- over Cc- Cs- Cs+ Cc+ (c0 c1 c2 c3 over c3 c2 c1 c0), its own mirror image with each group swapped for its partner.
     - The cargo test ``the_block_s_order_shares_its_centroid_and_is_its_own_mirror`` in src/capa.rs, the pin test of D1, and ``make match`` on cmfb_caps, where each of the four plate pairs agrees in total and neighbour by neighbour (see E6).
   * - D9
     - Found later by extraction: the bottom vss strip's axis via stack lay on the vcm pin, shorting vcm to vss.
     - high
     - Stacks keep 0.4 µm from other nets' pins; block refuses pins touching other metal.
     - ``no_signal_pin_touches_other_metal_of_the_top_cell``, tests/floorplan.rs.

Review of the routing and extraction plan
-----------------------------------------

The fifth review read the plan for the router and the extracted figures, worked the routed block, its faults and the CI budget by hand, and checked its findings against the project's measured figures. E5 comes from a run of the schematic at one corner crossing made at the same review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - E1
     - cm_error_mc is 3σ of 40 samples, known to about 11%. With σ near 3 mV at ss, a true 3σ of 9.55 mV, any netlist that draws the devices afresh (the hierarchical schematic, the extracted block) would miss ±10 mV about one time in three.
     - high
     - At the same currents, the NMOS bias units (the tail, the replica tail, the ibias diode, the vbp and vcp pulls and the DAC's reference sink) went from L = 2 µm to 4 µm and the sinks M10, M11 and the replica M10 from gm/ID 5 to 8 in specs/fdota.toml. The sizing report lists each instance's share of σ(cmc - vbn_ref), now with the one W and one L that the kit draws per instance, and the headroom of every resized device. The limit and the 40 CI seeds stay.
     - ``make trim-mc SEEDS=400`` (doc/trim_mc.md): σ of 1.28, 1.31 and 1.27 mV at tt, ss and ff, mean - 3σ down to -4.31 mV at ss, against 1.27, 1.30 and 1.26 mV predicted. The row's 40 seeds: -4.44 mV at worst (ss) on the flat schematic, -4.71 mV on the schematic of one subcircuit per cell, whose mismatch draws follow another instance order. ``make crosscheck`` compares each instance's share with benches/xbudget.py at the three corners. The supply current at ff fell from 263.7 µA to 254.2 µA (``signoff run signoff/fdota.toml --only spec``). The run after extraction comes with the layout.
   * - E2
     - A choice of "rc" over "c" on any figure that moves by 1% at tt picks "rc" on solver noise alone, the CI budget had no line for the block's drc, lvs and pex, and a check that reads one net name misses the NET__* pieces of "rc".
     - high
     - "rc" is chosen when a figure moves by more than a tenth of its margin and more than three times the reordering difference; the budget holds measured two-core stage times; the match and shield checks add up every piece of a net.
     - Not built yet: the extracted block, its "rc" against "c" table at tt and the router step's two-core timing.
   * - E3
     - The plates of Cs+ and Cs- float between the phases, so a plate route beside phi1 carries clock charge onto Cs and moves the output common mode by several mV, while a shield check on cmc alone passes.
     - medium
     - The shield check sums the coupled imbalance of cmc, the four plates of Cs+ and Cs- and vbn_ref, each over the capacitor that holds its charge, against 1 mV; their vss shields are routed in the mirrored pass.
     - Not built yet: the shield check and its cases just inside and just past 1 mV.
   * - E4
     - trim[k] and its complement, routed as shared nets after the mirrored pass, put their jogs beside one of xp and xn only, and the match check's 1 fF floor fails a correct block.
     - medium
     - Each trim bit with its complement, and each clock with its complement, are routed in the mirrored pass as pairs from where they leave the axis.
     - Not built yet: the router and the match check on xp and xn of the routed block.
   * - E5
     - At ss, -40 °C and 3.0 V two of ten trim samples (seed 8086) found no operating point at their first code, so the trimmed-offset row would be unmeasured at that crossing.
     - medium
     - The trim and dac benches take each code's operating point as the last point of a DC sweep of the servo's gain from 0, where the servo is open, to its full gain. No tolerance and no guard changed, and the row's 120 samples kept their codes. The study also found the cmloop bench taking a notch of the servo's path near 300 Hz for the unity crossing at ss, 85 °C with bcs passives, and the bench now takes the last downward crossing.
     - ``make crossings`` on the schematic (doc/crossings.md): 10 of 10 samples trimmed at each of the four crossings, and every row met. tests/benches.rs runs seed 8086 at ss, -40 °C and 3.0 V (``trim_finds_an_op_in_every_sample_of_seed_8086_at_ss_cold_3v0``) and cmloop at ss, 85 °C with bcs passives (``cmloop_takes_the_unity_crossing_above_the_notch_at_ss_hot_bcs``). The run on the extracted block waits for the layout (signoff/pending, unbuilt:study:crossings).

Found at the review of the core cells, and at the review of the router
--------------------------------------------------------------------

Two cases were found by measuring the landed cells and the two-core CI run, and five more by a review of the router, the CMFB array's repair and the CI repair.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - E6
     - cmfb_caps missed its own match check on three of four plate pairs (c0_top/c3_top 2.76 fF apart), because the Metal2 channel put the left net's track above the pair's port level and the right net's below it.
     - medium
     - Each net of a plate pair runs on one track left of the axis and on its partner's track right of it, with the crossover of the pair cells at the axis (src/capa.rs).
     - ``make match`` on cmfb_caps: the four pairs 0.043, 0.016, 0.000 and 0.002 fF apart in total, and within 1 fF to every neighbour (doc/reports/step15.md).
   * - E7
     - Two-core CI took 2283 s, and the budget forecasts 55 to 65 minutes once the layout is set.
     - medium
     - The levers come before the router, with every test, row, sample and fault kept.
     - Not built yet: the CI repair.
   * - E8
     - The LEF writer puts one box per metal layer in OBS, which covers the signal pins of nine of the ten cells.
     - high
     - OBS holds the real metal shapes, and every signal pin has a via landing free of the cell's Metal3.
     - Not built yet: the router's step.
   * - E9
     - cmfb_caps was 81.195 µm wide, an odd number of grid steps, with no on-grid centre; its TopMetal1 lay 5 nm off its axis.
     - high
     - The MIM square is an even number of grid steps (11.49u), on which the kit's PCell centres its TopMetal1 and vias, so the array's axis falls on the grid. The cell is 81.14 µm wide.
     - ``centre_findings`` in src/pins.rs with a case of odd width and one off the grid; ``every_cell_that_the_block_centres_has_an_on_grid_centre`` in tests/cells.rs on all ten cells; the mirror rules on cmfb_caps' LEF. Not built yet: the symmetry check on the placed block.
   * - E10
     - Once the layout is set, the row faults' copies would judge the parent's routed GDS.
     - high
     - Each row fault's copy places, routes and extracts fdota from its patched sources.
     - Not built yet: the layout in the configuration.
   * - E11
     - The match check compared totals only, while C(outp, cmc) and C(outn, cmc) lay 4.39 fF apart in cmfb_caps.
     - high
     - checks/match.py also compares each pair neighbour by neighbour, C(p, N) against C(n, N'), N' being N's partner where N is one side of a pair, within the same bound.
     - tests/match.rs with a neighbour just inside and just past the bound at equal totals; ``make match`` on every cell; C(outp, cmc) against C(outn, cmc) with c0_top and c3_top joined, 5.925 against 5.931 fF. Not built yet: the routed block.
   * - E12
     - A trim bench with a plain .op and the sweep as its fallback would be voided by signoff at any failed .op.
     - medium
     - A shorter sweep is kept only where 1000 seeds a corner and the crossings void no sample.
     - Not built yet: the CI repair.

Found by the step bench
-----------------------

The first runs of the clocked step bench found the case below. It is kept here with the runs that show it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - F1
     - With Cc and Cs of 100 fF and CMFB transmission gates of 1u/0.5u, the switches on cmc leave part of their channel charge on Cc when phi2 ends. The loop holds cmc, so the charge moves the outputs instead: 51, 33 and 72 mV above vcm in phi1 at tt, ss and ff, and 17, 10 and 25 mV at the end of phi2, against 10 mV (this bench through ``signoff sim`` on the schematic of the commit before). cmc - vbn_ref itself stayed within 0.5 mV.
     - high
     - Cc and Cs grew to 400 fF each, two half units of cap_cmim, and every CMFB switch to the kit's smallest sg13_hv devices, 0.3u/0.45u, in specs/fdota.toml. The load per output rose from 3.0 pF to 3.6 pF in the sizing report, so the UGF fell to 35.7 MHz at ss and the slew to 22.4 V/µs at ss, both above their rows.
     - The step bench on the schematic: 2.93, 1.62 and 4.70 mV at worst at tt, ss and ff, all at the end of phi1, and 2.30, 1.30 and 3.63 mV once the vbn_ref replica grew to four units (C5). The loop and cmloop benches at the three corners after the change: UGF 35.7 MHz, phase margin 78.8° and 84.0° at worst (84.2° with the larger replica).
