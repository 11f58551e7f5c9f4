# wakeamp

CONFIG = signoff/wakeamp.toml
BENCH = wake
CORNER = typical

.PHONY: all sim signoff test extract crossings layout layout-plot antenna vss-grid clean

all: test signoff

# Run one bench at one corner
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off of the macro and of the drawn cells, side by side
# Each configuration writes its own log, which is printed whole once all have ended,
# and the target fails when any of them failed. The macro's rows take longest, so the
# other configurations run at a lower priority and fill the cores that those rows leave idle.
SIGNOFF_CONFIGS = wakeamp wakeamp_macro wa_core wa_ota wa_bias

signoff: layout
	mkdir -p build
	rm -f build/signoff_*.status
	for name in $(SIGNOFF_CONFIGS); do \
		echo "signoff: starting signoff run signoff/$$name.toml"; \
		priority=$$([ $$name = wakeamp ] && echo 0 || echo 10); \
		{ nice -n $$priority signoff run signoff/$$name.toml > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.status; } & \
	done; \
	wait; \
	failed=0; \
	for name in $(SIGNOFF_CONFIGS); do \
		echo "signoff: log of signoff/$$name.toml"; \
		cat build/signoff_$$name.log; \
		status=$$(cat build/signoff_$$name.status); \
		echo "signoff: signoff/$$name.toml exited with $$status"; \
		[ "$$status" = 0 ] || failed=1; \
	done; \
	exit $$failed

# Run the measurement and seed tests
test: extract
	python3 -m pytest -v tests

# Extract every drawn cell and the whole macro into build/extracted, whose nets and npn13G2 the operating-point seeds name
extract: layout
	signoff extract $(CONFIG) --out build/extract --to build/extracted & blocks=$$!; \
	signoff extract signoff/wakeamp_macro.toml --out build/extract_macro --to build/extracted & macro=$$!; \
	wait $$blocks && wait $$macro

# Run each block's shortest bench and the row benches at the crossings outside the corners
# Each entry names a crossing configuration and one of its benches, joined by a colon.
# signoff sim exits 1 on a missed row too, so only a run that gave no value stops the loop.
CROSSING_CORNERS = slow_bcs_cold,slow_bcs_hot,fast_wcs_cold,fast_wcs_hot,slow_wcs_hot,fast_bcs_cold,fast_bcs_hot
CROSSING_RUNS = crossings:stab_bias crossings:stab_ota crossings:stab_cmfb crossings:startup \
	crossings:supply crossings:noise crossings:wake crossings_ota:ota_stab crossings_bias:bias_start
CROSSING_JOBS = 3

crossings: layout
	mkdir -p build
	for run in $(CROSSING_RUNS); do \
		config=benches/$${run%%:*}.toml; \
		bench=$${run#*:}; \
		echo "crossings: $$bench of $$config at $(CROSSING_CORNERS)"; \
		signoff sim $$config $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) --out build/crossing_$$bench > build/crossing_$$bench.log 2>&1; \
		status=$$?; \
		cat build/crossing_$$bench.log; \
		if [ $$status -ne 0 ] && { grep -q "not measured" build/crossing_$$bench.log || ! grep -q "^row .*, missed" build/crossing_$$bench.log; }; then \
			echo "crossings: $$bench gave no value at some crossing, see build/crossing_$$bench.log"; \
			exit 1; \
		fi; \
	done

# Record HD3 against output amplitude at the three corners, outside CI
HD3_CORNERS = typical,slow,fast
HD3_EMF_PEAKS = 0.1m,0.3m,1m,3m
HD3_JOBS = 3
HD3_SWEEP = signoff sim benches/distortion.toml hd3_sweep --corner $(HD3_CORNERS) --at emf_peak=$(HD3_EMF_PEAKS) --samples 0 -j $(HD3_JOBS) --out build/distortion_hd3

.PHONY: record-hd3
record-hd3: layout
	$(HD3_SWEEP)
	python3 doc/records/collect_hd3.py --corners $(HD3_CORNERS) --emf-peaks $(HD3_EMF_PEAKS) --command "$(HD3_SWEEP)"

# Record HD3 into a switched-capacitor sampling input at the three corners, outside CI
SAMPLED_CORNERS = typical,slow,fast
SAMPLED_JOBS = 2
SAMPLED_HD3 = signoff sim benches/sampling.toml sampled_hd3 --corner $(SAMPLED_CORNERS) --samples 0 -j $(SAMPLED_JOBS) --out build/sampled_hd3

.PHONY: record-hd3-sampled
record-hd3-sampled: layout
	$(SAMPLED_HD3)
	python3 doc/records/collect_hd3_sampled.py --corners $(SAMPLED_CORNERS) --command "make record-hd3-sampled, which runs $(SAMPLED_HD3)"

# Run the transistor records that are too long for CI, and collect their tables into doc/records
RECORDS = benches/records.toml
RECORD_CORNERS = typical,slow,fast
RECORD_JOBS = 3
RECORD_COLLECT = python3 doc/records/collect_transistors.py
RECORD_PLOT = python3 doc/plots/plot_records.py
RECORD_NOISE = signoff sim $(RECORDS) noise_spectrum --corner $(RECORD_CORNERS) --samples 0 -j $(RECORD_JOBS) --out build/records_noise_spectrum
RECORD_WAKE_CYCLES = signoff sim $(RECORDS) wake_cycles --corner $(RECORD_CORNERS) --samples 0 -j $(RECORD_JOBS) --out build/records_wake_cycles
RECORD_OFFSET = signoff sim $(RECORDS) offset --corner typical --samples 40 -j $(RECORD_JOBS) --out build/records_offset
RECORD_COMMON_MODE = signoff sim $(RECORDS) common_mode --corner $(RECORD_CORNERS) --at temp=-40,27,85 --at vdd=1.14,1.2,1.32 --samples 0 -j $(RECORD_JOBS) --out build/records_common_mode
RECORD_POWER_DOWN = signoff sim $(RECORDS) power_down --corner $(RECORD_CORNERS) --samples 0 -j $(RECORD_JOBS) --out build/records_power_down

.PHONY: records-transistors record-noise record-wake-cycles record-offset record-common-mode record-power-down

records-transistors: record-noise record-wake-cycles record-offset record-common-mode record-power-down

record-noise: layout
	$(RECORD_NOISE)
	$(RECORD_COLLECT) noise --run build/records_noise_spectrum --command "make record-noise, which runs $(RECORD_NOISE)"
	$(RECORD_PLOT) noise

record-wake-cycles: layout
	$(RECORD_WAKE_CYCLES)
	$(RECORD_COLLECT) wake-cycles --run build/records_wake_cycles --command "make record-wake-cycles, which runs $(RECORD_WAKE_CYCLES)"
	$(RECORD_PLOT) wake-cycles --run build/records_wake_cycles

record-offset: layout
	$(RECORD_OFFSET)
	$(RECORD_COLLECT) offset --samples 40 --run build/records_offset --command "make record-offset, which runs $(RECORD_OFFSET)"

record-common-mode: layout
	$(RECORD_COMMON_MODE)
	$(RECORD_COLLECT) common-mode --temps -40 27 85 --supplies 1.14 1.2 1.32 --run build/records_common_mode --command "make record-common-mode, which runs $(RECORD_COMMON_MODE)"

record-power-down: layout
	$(RECORD_POWER_DOWN)
	$(RECORD_COLLECT) power-down --run build/records_power_down --command "make record-power-down, which runs $(RECORD_POWER_DOWN)"

# Record the model's parameters, figures, HD3 and noise at the three corners, outside CI
RECORD_MODEL = signoff sim $(CONFIG) model --corner typical,slow,fast --samples 0 -j 3 --out build/records_model

.PHONY: record-model
record-model: layout
	$(RECORD_MODEL)
	python3 doc/records/model_records.py build/records_model/spec/model
	python3 doc/plots/plot_hd3.py

# Draw the core from the kit's npn13G2 PCell and Magic's device generators, and the OTA and the bias cell from the generators alone
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/wa_core.gds build/gds/wa_ota.gds build/gds/wa_bias.gds build/gds/wakeamp.gds

build/gds/npn13G2_nx10.gds: layout/npn_cells.py
	klayout -b -r layout/npn_cells.py -rd output=build/gds

# Magic exits 0 after a script error, so remove the old GDS and let the next step find none
build/gds/wa_%.gds: layout/wa_%.tcl layout/draw.tcl layout/add_extblock.py
	rm -f $@
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wa_$*.tcl </dev/null
	klayout -b -r layout/add_extblock.py -rd gds=$@

# Read the kit's npn13G2 cells into the core
build/gds/wa_core.gds: build/gds/npn13G2_nx10.gds

# Place the three drawn cells in the top level, and write its abstract beside its GDS
build/gds/wakeamp.gds: layout/wakeamp.tcl layout/draw.tcl build/gds/wa_core.gds build/gds/wa_ota.gds build/gds/wa_bias.gds
	rm -f $@ build/lef/wakeamp.lef
	mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wakeamp.tcl </dev/null
	test -s $@ && test -s build/lef/wakeamp.lef

# Run the kit's antenna rules on the whole macro, which signoff leaves aside
# The kit's runner prints its verdict and exits non-zero on a violation, so the report is
# also searched for a violation to make a silent runner fail the target.
ANTENNA_DIR = build/antenna
PYTHON_EXE ?= python3

antenna: build/gds/wakeamp.gds
	rm -rf $(ANTENNA_DIR)
	$(PYTHON_EXE) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/wakeamp.gds \
		--topcell=wakeamp --run_dir=$(ANTENNA_DIR) --antenna_only --mp=1 > $(ANTENNA_DIR).log 2>&1; \
		status=$$?; cat $(ANTENNA_DIR).log; \
		[ $$status -eq 0 ] && grep -q "No DRC violations detected" $(ANTENNA_DIR).log && ! grep -q "Violated rules" $(ANTENNA_DIR).log

# Compute the resistance of the core's vss grid, collector and emitter paths from the built macro
# The sign-off extracts capacitance only, so this calculation is what holds the wiring's
# effect on the gain, and the script fails when a figure exceeds its bound.
vss-grid: build/gds/wakeamp.gds
	python3 layout/vss_grid.py build/gds/wakeamp.gds

# Plot the layout of each drawn cell, and of the whole macro with its pins named
layout-plot: layout
	for cell in core ota bias; do \
		klayout -b -r doc/plots/make_layout_plot.py -rd gds=build/gds/wa_$$cell.gds -rd png=doc/plots/layout_$$cell.png || exit 1; \
	done
	klayout -b -r doc/plots/make_layout_plot.py -rd gds=build/gds/wakeamp.gds -rd png=doc/plots/layout_macro.png -rd pins=1

clean:
	rm -rf build spec
