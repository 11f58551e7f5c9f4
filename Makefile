# wakeamp

CONFIG = signoff/wakeamp.toml
BENCH = wake
CORNER = typical

.PHONY: all sim signoff test extract crossings layout layout-plot clean

all: test signoff

# Run one bench at one corner
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off of the macro and of the drawn core
signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/wa_core.toml

# Run the measurement and seed tests
test: extract
	python3 -m pytest -v tests

# Extract the drawn core into build/extracted, whose npn13G2 names the operating-point seeds list
extract: layout
	signoff extract signoff/wa_core.toml wa_core --out build/extract --to build/extracted

# Run each block's shortest bench and the row benches at the crossings outside the corners
# signoff sim exits 1 on a missed row too, so only a run that gave no value stops the loop.
CROSSINGS = benches/crossings.toml
CROSSING_CORNERS = slow_bcs_cold,slow_bcs_hot,fast_wcs_cold,fast_wcs_hot,slow_wcs_hot,fast_bcs_cold,fast_bcs_hot
CROSSING_BENCHES = stab_bias stab_ota stab_cmfb startup supply noise wake
CROSSING_JOBS = 3

crossings: layout
	mkdir -p build
	for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench at $(CROSSING_CORNERS)"; \
		signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) --out build/crossing_$$bench > build/crossing_$$bench.log 2>&1; \
		status=$$?; \
		cat build/crossing_$$bench.log; \
		if [ $$status -ne 0 ] && { grep -q "not measured" build/crossing_$$bench.log || ! grep -q "^row .*, missed" build/crossing_$$bench.log; }; then \
			echo "crossings: $$bench gave no value at some crossing, see build/crossing_$$bench.log"; \
			exit 1; \
		fi; \
	done

# Draw the core from the kit's npn13G2 PCell and Magic's device generators
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/wa_core.gds

build/gds/npn13G2_nx10.gds: layout/npn_cells.py
	klayout -b -r layout/npn_cells.py -rd output=build/gds

# Magic exits 0 after a script error, so remove the old GDS and let the next step find none
build/gds/wa_core.gds: layout/wa_core.tcl layout/add_extblock.py build/gds/npn13G2_nx10.gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wa_core.tcl </dev/null
	klayout -b -r layout/add_extblock.py -rd gds=$@

# Plot the core's layout
layout-plot: build/gds/wa_core.gds
	klayout -b -r doc/plots/make_layout_plot.py -rd gds=build/gds/wa_core.gds -rd png=doc/plots/layout.png

clean:
	rm -rf build spec
