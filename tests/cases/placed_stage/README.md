# Reports of the placed stage

Reports in the form of signoff's report.json, cut down to what `scripts/placed.py` reads, each written for one test
of tests/placed_stage.rs: a passing run (passes), a DRC error on the block (failed_item) and on a cell
(failed_cell), the wrong verdict (open_verdict), a run in which the block had no layout (no_block, no_block_lef), a
run without the lef check (no_lef) and a file cut short (garbled).
