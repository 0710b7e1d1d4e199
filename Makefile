CARGO ?= cargo
KLAYOUT ?= klayout
NGSPICE ?= ngspice
PYTHON ?= python3
TILER := target/release/pattern-tiler
CELL ?= fdota
TIMED := scripts/timed

.PHONY: all cells views floorplan placed check crosscheck crosscheck-servo crosscheck-step crossings test signoff tables trim-mc trim-seeds clean

all: cells

$(TILER): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs) scripts/draw_pcell.py
	$(CARGO) build --release --locked

# CELLS
CORE_CELLS := pair_in src_p casc_p casc_n sink_n bias_n
BLOCK_CELLS := $(CORE_CELLS) trim_dac cmfb_caps
CORE := $(foreach cell,$(CORE_CELLS),build/fdota/cells/$(cell)/$(cell).gds)
TRANSISTORS := $(CORE) build/fdota/cells/trim_dac/trim_dac.gds
CAPS := build/fdota/cells/cmfb_caps/cmfb_caps.gds
MATCHED := $(TRANSISTORS) $(CAPS)
RINGED := build/pair_in_ring/pair_in_ring.gds build/src_p_ring/src_p_ring.gds
PLACED := build/fdota/fdota.gds
BLOCK := $(MATCHED) $(PLACED) build/fdota/fdota.lef build/fdota/floorplan.md build/fdota/fdota.spice build/fdota/devices.tsv \
	build/fdota/sizing.md

cells: $(BLOCK) $(RINGED)

# The block's cells take every unit size, count and net from the sizing, and its netlist holds one subcircuit per
# cell. The block is placed from the same description into fdota.gds and fdota.lef, with its floorplan report. All
# of it lives in the block's own folder, which each run replaces whole. The sizing report also sets the row's 40
# trim seeds, doc/trim_seeds.csv, beside its predictions.
$(BLOCK) &: $(TILER) specs/fdota.toml signoff/fdota.limits.toml $(wildcard tables/*.csv) $(wildcard doc/trim_seeds.csv)
	@mkdir -p build
	$(TILER) block fdota --spec specs/fdota.toml -o build/fdota

build/pair_in_ring/pair_in_ring.gds: build/fdota/cells/pair_in/pair_in.gds
	$(TILER) ring --kind psub --around build/fdota/cells/pair_in -o build/pair_in_ring

build/src_p_ring/src_p_ring.gds: build/fdota/cells/src_p/src_p.gds
	$(TILER) ring --kind nwell --around build/fdota/cells/src_p -o build/src_p_ring

# Copies the generated views over the committed ones; signoff's rebuilt check compares them.
views: cells floorplan
	for cell in $(BLOCK_CELLS); do cp build/fdota/cells/$$cell/$$cell.spice build/fdota/cells/$$cell/$$cell.lef views/; done
	cp build/pair_in_ring/pair_in_ring.spice build/pair_in_ring/pair_in_ring.lef views/
	cp build/src_p_ring/src_p_ring.spice build/src_p_ring/src_p_ring.lef views/
	cp build/fdota/fdota.spice build/fdota/fdota.lef views/
	cp build/fdota/sizing.md doc/fdota_sizing.md
	cp build/fdota/floorplan.md doc/fdota_floorplan.md

# FLOORPLAN
# The drawing of the placed block. Its made-by text names no commit, so that a rebuild at a later commit gives the
# committed file byte for byte, as tests/floorplan_svg.rs compares.
floorplan: cells
	$(PYTHON) scripts/floorplan_svg.py build/fdota/placement.json \
	  --made-by "\`make floorplan\` from build/fdota/placement.json" --out doc/fdota_floorplan.svg

# CHECKS
# Every check runs on every matched cell before the verdict, so that one failure does not hide another.
LAYOUT_CHECKS := centroid dummies
BUILT := $(MATCHED) $(RINGED) $(PLACED)
# The ring check judges every cell with a tie ring.
TIED := $(TRANSISTORS) $(RINGED)

.PHONY: layout-checks antenna match

# The stages are sub-makes, not prerequisites, so a failing stage does not stop the next.
check:
	@status=0; $(MAKE) --no-print-directory layout-checks || status=1; \
	$(MAKE) --no-print-directory antenna || status=1; \
	$(MAKE) --no-print-directory match || status=1; exit $$status

layout-checks: cells
	@status=0; for gds in $(MATCHED); do for name in $(LAYOUT_CHECKS); do \
	  $(KLAYOUT) -zz -r checks/$$name.py -rd gds=$$gds || status=1; done; done; \
	for gds in $(TIED); do $(KLAYOUT) -zz -r checks/ring.py -rd gds=$$gds || status=1; done; exit $$status

# THE PLACED BLOCK
# Each cell of the block must be an exact copy of its signed-off GDS, less the labels. centroid, dummies and ring
# then judge each copy by name with the labels of its signed-off GDS, so the block's top cell is never judged as a
# whole. The block's own rows carry no labels, so their dummies are told by extracted nets (labels=none).
PLACED := build/fdota/fdota.gds
PLACEMENT := build/fdota/placement.json
PLACED_CELLS := $(MATCHED) build/pair_in_ring/pair_in_ring.gds
PLACED_TIED := $(TRANSISTORS) build/pair_in_ring/pair_in_ring.gds
PLACED_ROWS = $(PYTHON) -c 'import json, sys; print(*(row["gds"] for row in json.load(open(sys.argv[1]))["floorplan"]["rows"]))'

.PHONY: placed-checks

placed-checks: cells
	@status=0; \
	for gds in $(PLACED_CELLS); do \
	  $(KLAYOUT) -zz -r checks/xor.py -rd gds=$(PLACED) -rd cell=$$(basename $$gds .gds) -rd against=$$gds || status=1; done; \
	for gds in $(MATCHED); do for name in $(LAYOUT_CHECKS); do \
	  $(KLAYOUT) -zz -r checks/$$name.py -rd gds=$(PLACED) -rd cell=$$(basename $$gds .gds) -rd labels=$$gds || status=1; \
	done; done; \
	for gds in $(PLACED_TIED); do \
	  $(KLAYOUT) -zz -r checks/ring.py -rd gds=$(PLACED) -rd cell=$$(basename $$gds .gds) -rd labels=$$gds || status=1; done; \
	rows=$$($(PLACED_ROWS) $(PLACEMENT)) || { echo "dummies: FAIL no floorplan rows in $(PLACEMENT)"; status=1; }; \
	for row in $$rows; do \
	  $(KLAYOUT) -zz -r checks/dummies.py -rd gds=$(PLACED) -rd cell=$$row -rd labels=none || status=1; done; \
	$(KLAYOUT) -zz -r checks/symmetry.py -rd gds=$(PLACED) -rd placement=$(PLACEMENT) || status=1; \
	exit $$status

# The extracted capacitance of each differential pair of a cell, in total and to each neighbour, from signoff's
# extraction of the cell alone. The pairs are the cell's placement description's. bias_n has none. A cell listed
# in MATCH_MISSES (signoff/pending) has its miss printed without failing the stage, while a run that cannot judge
# it still fails (exit 2). None is listed today.
UNPAIRED := bias_n
PAIRED := $(filter-out $(foreach cell,$(UNPAIRED),%/$(cell).gds),$(CORE)) $(CAPS) $(RINGED)
MATCH_MISSES :=
MATCH_ONE = ( cell=$$(basename $$gds .gds); \
	  signoff extract signoff/fdota.toml $$cell > /dev/null || { echo "match $$cell: FAIL signoff extract stopped"; exit 2; }; \
	  $(PYTHON) checks/match.py build/extracted/$$cell.spice --placement $$(dirname $$gds)/placement.json )

match: cells
	@status=0; \
	for gds in $(PAIRED); do $(MATCH_ONE) || status=1; done; \
	for gds in $(MATCH_MISSES); do $(MATCH_ONE); case $$? in \
	  0) ;; 1) echo "match $$(basename $$gds .gds): a listed miss (signoff/pending)";; *) status=1;; esac; done; \
	exit $$status

# The kit's antenna deck, which signoff's drc leaves out, on every cell and on the placed block. Reports go to
# build/antenna/CELL.
antenna: $(BUILT)
	@status=0; for gds in $(BUILT); do \
	  $(PYTHON) checks/antenna.py $$gds --run-dir build/antenna/$$(basename $$gds .gds) || status=1; done; exit $$status

# Figures compared a second way on the schematic at tt, through benches that may read devices by name:
# gm and headroom against the sizing report, the UGF against gm1/(2 pi CL), the noise against a hand
# estimate from the .op gm, the phase margin and UGF of each loop against a small closed-loop step, and the
# trim step and the dac bench's mean step against 2 Iu/gm1. Each CMFB capacitor of the cell's report is compared
# with a hand calculation from its extracted MIM and with an AC run on signoff's extraction of cmfb_caps. The trim
# bench then runs once per offset that trim-offsets derives from xtrim. Each device's share of sigma(cmc - vbn_ref)
# in the sizing report is compared at tt, ss and ff with xbudget, which moves one mismatch parameter at a time by
# one sigma. crosscheck-step runs the clocked step bench with the block's vcm 20 mV below, at and above the
# bench's: the slew against Itail/CL, the output common-mode error against the shift, and the error at the end of
# phi2 against cmc - vbn_ref of the nominal trim bench. Its shifted runs miss the cm_error row, so signoff sim's
# status is not read there; crosscheck.py fails on any run that printed no figures.
CROSS_BENCHES := xcheck noise loop xstep cmloop xcmstep xtrim dac

crosscheck:
	@status=0; $(MAKE) --no-print-directory crosscheck-servo || status=1; \
	$(MAKE) --no-print-directory crosscheck-step || status=1; exit $$status

crosscheck-servo: cells
	@mkdir -p build/crosscheck
	@for bench in $(CROSS_BENCHES); do \
	  signoff sim signoff/fdota.toml $$bench --schematic --corner tt > build/crosscheck/$$bench.txt || exit 1; done
	@signoff sim signoff/fdota.toml xcapa --corner tt > build/crosscheck/xcapa.txt || exit 1
	@signoff sim signoff/fdota.toml xbudget --schematic > build/crosscheck/xbudget.txt || exit 1
	@for corner in tt ss ff; do \
	  cp build/signoff/fdota.sim.xbudget/spec/xbudget/$$corner/command.log build/crosscheck/xbudget_$$corner.log || exit 1; done
	@status=0; \
	$(PYTHON) scripts/crosscheck.py capa build/fdota/cells/cmfb_caps/report.md build/crosscheck/xcapa.txt || status=1; \
	$(PYTHON) scripts/crosscheck.py budget build/fdota/sizing.md build/crosscheck/xbudget_tt.log build/crosscheck/xbudget_ss.log \
	  build/crosscheck/xbudget_ff.log || status=1; \
	$(PYTHON) scripts/crosscheck.py ugf build/fdota/sizing.md build/crosscheck/xcheck.txt signoff/fdota.limits.toml || status=1; \
	$(PYTHON) scripts/crosscheck.py noise build/fdota/sizing.md build/crosscheck/xcheck.txt build/crosscheck/noise.txt \
	  signoff/fdota.limits.toml || status=1; \
	$(PYTHON) scripts/crosscheck.py overshoot build/crosscheck/loop.txt build/crosscheck/xstep.txt || status=1; \
	$(PYTHON) scripts/crosscheck.py cmloop build/crosscheck/cmloop.txt build/crosscheck/xcmstep.txt || status=1; \
	$(PYTHON) scripts/crosscheck.py dac build/crosscheck/xtrim.txt build/crosscheck/dac.txt || status=1; \
	{ $(PYTHON) scripts/crosscheck.py trim-offsets build/crosscheck/xtrim.txt signoff/fdota.limits.toml \
	  > build/crosscheck/trim_offsets.txt || { cat build/crosscheck/trim_offsets.txt; false; }; } && \
	signoff sim signoff/fdota.toml trim --schematic --corner tt --samples 0 \
	  --at vos_in=$$(cut -d' ' -f2 build/crosscheck/trim_offsets.txt | paste -sd,) > build/crosscheck/trim.txt && \
	$(PYTHON) scripts/crosscheck.py trim build/crosscheck/xtrim.txt build/crosscheck/trim_offsets.txt \
	  build/crosscheck/trim.txt signoff/fdota.limits.toml || status=1; \
	exit $$status

crosscheck-step: cells
	@mkdir -p build/crosscheck
	@signoff sim signoff/fdota.toml xcheck --schematic --corner tt > build/crosscheck/xcheck_step.txt || exit 1
	@signoff sim signoff/fdota.toml trim --schematic --corner tt --samples 0 > build/crosscheck/trim_nominal.txt || exit 1
	@signoff sim signoff/fdota.toml step --schematic --corner tt --at vcm_shift=-0.02,0,0.02 > build/crosscheck/step.txt; \
	status=0; \
	$(PYTHON) scripts/crosscheck.py slew build/fdota/sizing.md build/crosscheck/xcheck_step.txt build/crosscheck/step.txt \
	  signoff/fdota.limits.toml || status=1; \
	$(PYTHON) scripts/crosscheck.py cm-shift build/crosscheck/step.txt || status=1; \
	$(PYTHON) scripts/crosscheck.py cm-trim build/crosscheck/trim_nominal.txt build/crosscheck/step.txt || status=1; \
	exit $$status

# TRIM OVER MISMATCH
# trim-mc writes doc/trim_mc.md and its histograms; trim-seeds writes the row's 40 seeds, which the sizing
# report compares with its predictions.
SEEDS ?= 1000

trim-mc: cells
	@mkdir -p build/trim_mc
	$(PYTHON) scripts/trim_mc.py run --seeds $(SEEDS) --out build/trim_mc/seeds_$(SEEDS).csv
	$(PYTHON) scripts/trim_mc.py report build/trim_mc/seeds_$(SEEDS).csv --out doc

trim-seeds: cells
	$(PYTHON) scripts/trim_mc.py run --seeds 40 --out doc/trim_seeds.csv

# CORNER CROSSINGS
# The schematic at each crossing of signoff/crossings.toml, beyond the specification's corners. The crossings run
# side by side, each in run folders of its own on CROSSING_CORES cores, and doc/crossings.md is written from them.
# signoff sim exits 1 on a missed row, which the table shows, so its status is not read. CI never runs this target.
CROSSINGS := ss_cold_3v0 ff_hot_3v0 ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := op loop cmloop noise step dac
CROSSING_SAMPLES := 10
CROSSING_SEED := 8086
CROSSING_CORES ?= 2

crossings: cells
	@for corner in $(CROSSINGS); do mkdir -p build/crossings/$$corner; \
	  { signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --schematic --corner $$corner -j $(CROSSING_CORES) \
	      --out build/crossings/$$corner/benches > build/crossings/$$corner/benches.txt; \
	    signoff sim signoff/crossings.toml trim --schematic --corner $$corner --samples $(CROSSING_SAMPLES) \
	      --seed $(CROSSING_SEED) -j $(CROSSING_CORES) --out build/crossings/$$corner/trim \
	      > build/crossings/$$corner/trim.txt; } & \
	done; wait
	$(PYTHON) scripts/crossings.py build/crossings $(CROSSINGS) --config signoff/crossings.toml \
	  --benches $$(echo $(CROSSING_BENCHES) | tr ' ' ,) --samples $(CROSSING_SAMPLES) --seed $(CROSSING_SEED) \
	  --made-by "\`make crossings\` at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes')" \
	  --out doc/crossings.md

# The placed block in signoff's drc and lef alone, while fdota's layout stays empty in the configuration. The
# stage fails on any failed item and on any verdict but PARTIAL. It runs on the built block, so `make cells` comes
# first; a test runs it on a copy with a DRC error through PLACED_GDS.
PLACED_GDS ?= $(PLACED)
PLACED_LEF ?= build/fdota/fdota.lef
PLACED_OUT ?= build/signoff/fdota_placed

placed:
	@signoff run signoff/fdota.toml --only drc,lef -D fdota_layout=$(PLACED_GDS) -D fdota_lef=$(PLACED_LEF) \
	  --out $(PLACED_OUT); $(PYTHON) scripts/placed.py $(PLACED_OUT)/report.json

test: cells
	$(TIMED) cargo-test $(CARGO) test --release --locked
	$(TIMED) check $(MAKE) --no-print-directory layout-checks
	$(TIMED) placed-checks $(MAKE) --no-print-directory placed-checks
	$(TIMED) antenna $(MAKE) --no-print-directory antenna
	$(TIMED) match $(MAKE) --no-print-directory match
	$(TIMED) crosscheck $(MAKE) --no-print-directory crosscheck-servo
	$(TIMED) step $(MAKE) --no-print-directory crosscheck-step
	$(TIMED) signoff signoff run signoff/fdota.toml
	$(TIMED) placed $(MAKE) --no-print-directory placed

signoff: cells
	signoff run signoff/$(CELL).toml

# TABLES
# The gm/ID tables are committed, so nothing else depends on this target.
tables:
	$(PYTHON) tables/make_tables.py --ngspice $(NGSPICE)

clean:
	rm -rf build target
