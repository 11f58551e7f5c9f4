# wakeamp

CONFIG = signoff/wakeamp.toml
BENCH = wake
CORNER = typical

.PHONY: all sim signoff test crossings clean

all: test signoff

# Run one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off
signoff:
	signoff run $(CONFIG)

# Run the measurement tests
test:
	python3 -m pytest -v tests

# Run the shortest benches at the crossing outside the corners, fast and hot at 1.14 V
CROSSING_BENCHES = stab_ota stab_cmfb stab_bias supply noise wake

crossings:
	for bench in $(CROSSING_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner fast --at vdd=1.14 --samples 0 --out build/crossing_$$bench || exit 1; \
	done

clean:
	rm -rf build spec
