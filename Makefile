CARGO ?= cargo
TILER := target/release/pattern-tiler
CELL ?= fdota
TIMED := scripts/timed

.PHONY: all cells test signoff clean

all: cells

$(TILER): Cargo.toml Cargo.lock $(wildcard src/*.rs) scripts/draw_pcell.py
	$(CARGO) build --release --locked

# CELLS
cells: build/pair_in/pair_in.gds

build/pair_in/pair_in.gds: $(TILER)
	@mkdir -p build
	$(TILER) pair --dev sg13_hv_nmos --w 8u --l 1u --m 4 --pattern ABBA --dummies 1 -o build/pair_in

# CHECKS
test: cells
	$(TIMED) cargo-test $(CARGO) test --release --locked
	$(TIMED) signoff signoff run signoff/fdota.toml

signoff: cells
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build target
