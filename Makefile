CONFIG := signoff/siamesebiquad.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all trim test pytest signoff bench blocks r6-check clean

all: trim

# trim search and filter figures at one corner
trim:
	signoff sim $(CONFIG) trimmed --corner $(CORNER) --samples 0
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner while designing: make bench BENCH=loopgain CORNER=tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# block benches that no row uses, recorded at one corner
blocks:
	signoff sim $(CONFIG) opamp --corner $(CORNER)
	signoff sim $(CONFIG) switches --corner $(CORNER)
	signoff sim $(CONFIG) integrator --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# loopgain at tt on a copy whose CMFB compensation is removed
r6-check:
	rm -rf build/r6 && mkdir -p build/r6
	git ls-files | tar -cf - -T - | tar -xf - -C build/r6
	cd build/r6 && patch -p1 < tests/faults/cmfb_uncompensated.patch
	cd build/r6 && signoff sim $(CONFIG) loopgain --corner tt --samples 0

clean:
	rm -rf build
