# umbrellapad -- the front door.
#   make            build every slice (GDS, Magic .mag, LEF under build/)
#   make check      Magic DRC, KLayout DRC, netgen LVS, R+C extraction, post-layout sim (tt, ss)
#   make char       characterization: one ngspice session per corner (tt ss ff sf fs)
#   make views      regenerate the committed views (Liberty, Verilog, LEF) from build/
#   make proof      the asymmetric-vs-symmetric proof (reports/proof.md)
#   make datasheet  datasheets (cells/*/_datasheet.md, plots in build/datasheets)
#   make mismatch   local-mismatch Monte Carlo of the drivers, tt (reports/mismatch.md)
#   make ssn        simultaneous switching through a package, every corner (reports/ssn.md, build/ssn/)
#   make test       build + check + char + proof + unit tests (what CI runs)
#   make cell CELL=umb_drv_sym_x1   build and check one slice
PY ?= .venv/bin/python
export PYTHONHASHSEED := 0

.PHONY: all check char views proof datasheet mismatch test cell clean venv

all: $(PY)
	$(PY) -m umbrellapad.flow build

check: all
	$(PY) -m umbrellapad.flow check

char: $(PY)
	$(PY) -m umbrellapad.char

views: $(PY)
	$(PY) -m umbrellapad.views

proof: $(PY)
	$(PY) -m umbrellapad.proof

datasheet: $(PY)
	$(PY) -m umbrellapad.datasheet

# our drivers beside the kit's clkbufs and gpiov2 (reports/kitref.md, build/kitref/)
.PHONY: kitref
kitref: $(PY)
	$(PY) -m umbrellapad.kitref

mismatch: $(PY)
	$(PY) -m umbrellapad.mismatch

# banks of 8 / 16 output slices through a package, every corner (reports/ssn.md, build/ssn/)
.PHONY: ssn
ssn: $(PY)
	$(PY) -m umbrellapad.ssn

# a real block: an OpenROAD pad ring of our slices around a small core, routed,
# merged GDS checked by Magic DRC, the kit's KLayout deck and netgen LVS (build/ring/)
.PHONY: ring
ring: $(PY)
	$(PY) -m umbrellapad.ring

cell: $(PY)
	$(PY) -m umbrellapad.flow all $(CELL)

test: $(PY)
	$(PY) -m umbrellapad.signoff

$(PY):
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt

venv: $(PY)

clean:
	rm -rf build
