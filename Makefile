CONFIG := signoff/siamesebiquad.toml
CROSSINGS := signoff/crossings.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all trim test pytest draw layout layout-png signoff bench crossing blocks r6-check clean

PYTHON_EXE ?= /opt/eda/bin/python3
OPAMP := signoff/opamp.toml

all: trim

# trim search and filter figures at one corner
trim:
	signoff sim $(CONFIG) trimmed --corner $(CORNER) --samples 0
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner while designing: make bench BENCH=loopgain CORNER=tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# one bench at one crossing: make crossing BENCH=trimmed CORNER=ss_cold_low
crossing:
	signoff sim $(CROSSINGS) $(BENCH) --corner $(CORNER) --samples 0

# block benches that no row uses, recorded at one corner; the opamp bench reads device currents,
# which only the schematic's device names give
blocks:
	signoff sim $(CONFIG) opamp --corner $(CORNER) --schematic
	signoff sim $(CONFIG) switches --corner $(CORNER)
	signoff sim $(CONFIG) integrator --corner $(CORNER)

test: pytest layout signoff

# the drawn opamp, build/layout/opamp.gds, its extraction with the fingers merged for the
# simulations, and the picture of it in doc/
layout: draw
	signoff extract layout/extract.toml opamp
	$(PYTHON) layout/merge_fingers.py build/extracted/opamp.spice build/extracted/opamp_merged.spice

# the GDS alone, which the planted layout fault rebuilds
draw:
	$(PYTHON_EXE) layout/opamp.py

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/opamp.gds doc/opamp_layout.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)
	signoff run $(CROSSINGS)
	signoff run $(OPAMP)

# loopgain at tt on a copy whose CMFB compensation is removed, extracted opamp
r6-check:
	rm -rf build/r6 && mkdir -p build/r6
	git ls-files | tar -cf - -T - | tar -xf - -C build/r6
	cd build/r6 && patch -p1 < tests/faults/cmfb_uncompensated.patch
	cd build/r6 && $(MAKE) layout
	cd build/r6 && signoff sim $(CONFIG) loopgain --corner tt --samples 0

clean:
	rm -rf build
