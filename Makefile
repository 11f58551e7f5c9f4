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

# Run the shortest benches at the crossings outside the corners
crossings:
	signoff sim $(CONFIG) stab_ota --corner fast --at vdd=1.14
	signoff sim $(CONFIG) stab_cmfb --corner fast --at vdd=1.14
	signoff sim $(CONFIG) stab_bias --corner fast --at vdd=1.14
	signoff sim $(CONFIG) supply --corner fast --at vdd=1.14

clean:
	rm -rf build spec
