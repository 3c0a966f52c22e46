# umbrellapad -- the front door.
#   make            build every slice and pad cell (GDS, Magic .mag, LEF under build/) and the
#                   library views (build/lib/: merged LEF with the sites, CDL, Verilog, ring recipe)
#   make check      Magic DRC, KLayout DRC, netgen LVS, R+C extraction, post-layout sim (tt, ss);
#                   the pad cells alone and abutted (umbrellapad.iocheck)
#   make char       characterization: one ngspice session per corner (the 8 kit-named 1.8 V
#                   corners and the 5 3.3 V ones, e.g. tt_025C_1v80_3v30)
#   make release    refuses while the figures list (reports/figures.md) holds a row not met
#   make views      regenerate the committed views (Liberty, Verilog, LEF, sites) from build/
#   make ring       the 1.8 V demonstration ring; make ring-hv the mixed ring (3.3 V I/O, 1.8 V core)
#   make ringcheck DEF=top.def   check a pad ring of umbrellapad cells (loops, shorts, facing, bond pads)
#   make proof      the asymmetric-vs-symmetric proof (reports/proof.md)
#   make datasheet  datasheets (cells/*/_datasheet.md, plots in build/datasheets)
#   make mismatch   local-mismatch Monte Carlo of the drivers, tt (reports/mismatch.md)
#   make extraction Magic R+C against KLayout-PEX, simple structures (reports/extraction.md)
#   make parasitics post-layout vs schematic: wiring C per node, delay (reports/parasitics.md)
#   make ssn        simultaneous switching through a package, every corner (reports/ssn.md, build/ssn/)
#   make test       build + check + char + proof + unit tests + the shared cases (what CI runs)
#   make libcheck   every Liberty entry type against an independent simulation (typical, slow)
#   make cases      the shared cases (../shared/cases, else tests/fixtures/cases), each against its README
#   make cell CELL=umb_drv_sym_x1   build and check one slice
#   make hv         the 3.3 V slices characterized at every 3.3 V corner
#                   (reports/hv_bench.md, figures group hv; after make check)
#   make hv-proof   the 3.3 V proof from the characterization (reports/hv_proof.md; after make hv)
#   make hv-mismatch  local mismatch of the 3.3 V drivers, tt and ss (reports/hv_mismatch.md)
#   make hv-ssn     banks of 3.3 V drivers through a package, every 3.3 V corner (reports/hv_ssn.md)
#   make hv-kitref  gpiov2 at 3.3 V, SLOW = 0 and 1, beside our 3.3 V drivers (reports/hv_kitref.md)
#   make hv-reports all four
PY ?= .venv/bin/python
export PYTHONHASHSEED := 0

.PHONY: all check char views proof datasheet mismatch extraction test cell clean venv

all: $(PY)
	$(PY) -m umbrellapad.flow build

check: all
	$(PY) -m umbrellapad.flow check

char: $(PY)
	$(PY) -m umbrellapad.char
	$(PY) -m umbrellapad.char.reports

# a release is cut only when every figure in reports/figures.md is met
.PHONY: release
release: $(PY)
	$(PY) -m umbrellapad.figures --release

views: $(PY)
	$(PY) -m umbrellapad.views
	$(PY) -m umbrellapad.ioviews --commit

proof: $(PY)
	$(PY) -m umbrellapad.proof

datasheet: $(PY)
	$(PY) -m umbrellapad.datasheet

# our drivers beside the kit's clkbufs and gpiov2 (reports/kitref.md, build/kitref/);
# reads the drivers' characterization (make char) at every corner
.PHONY: kitref
kitref: $(PY)
	$(PY) -m umbrellapad.kitref

mismatch: $(PY)
	$(PY) -m umbrellapad.mismatch

# KLayout-PEX (the independent extractor) and FastCap2 live in their own venv:
# klayout-pex installs on Python 3.12 only
PY312 ?= $(firstword $(wildcard $(HOME)/.pyenv/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
PEX := .venv-pex/bin/kpex
$(PEX): requirements-pex.txt
	@test -n "$(PY312)" || { echo "no Python 3.12 found (set PY312=/path/to/python3.12)"; exit 1; }
	rm -rf .venv-pex
	$(PY312) -m venv .venv-pex
	.venv-pex/bin/pip install -q --disable-pip-version-check -r requirements-pex.txt

# the flow's R+C netlist of one driver against KPEX, plus hand / field-solver
# checks on simple structures (reports/extraction.md); needs the build
extraction: all $(PEX)
	$(PY) -m umbrellapad.extraction
# what the layout adds to the schematic: wiring C per node, delay / transition /
# peak current post-layout vs the hand CDL (needs the extraction of make check)
.PHONY: parasitics
parasitics: $(PY)
	$(PY) -m umbrellapad.parasitics
# banks of 8 / 16 output slices through a package, every corner (reports/ssn.md, build/ssn/)
.PHONY: ssn
ssn: $(PY)
	$(PY) -m umbrellapad.ssn

# a real block: an OpenROAD pad ring of our slices around a small core, routed,
# merged GDS checked by Magic DRC, the kit's KLayout deck and netgen LVS (build/ring/)
# the 3.3 V drivers and receivers at every kit-named 3.3 V corner (the check runs tt and ss)
.PHONY: hv
hv: $(PY)
	$(PY) -m umbrellapad.hvbench
	$(PY) -m umbrellapad.char.arccheck --hv

# the 3.3 V release's proof, mismatch, SSN and kit comparison (after make hv)
.PHONY: hv-proof hv-mismatch hv-ssn hv-kitref hv-reports
hv-proof: $(PY)
	$(PY) -m umbrellapad.hvproof
hv-mismatch: $(PY)
	$(PY) -m umbrellapad.hvmismatch --corners tt_025C_1v80_3v30,ss_100C_1v60_3v00
hv-ssn: $(PY)
	$(PY) -m umbrellapad.hvssn
hv-kitref: $(PY)
	$(PY) -m umbrellapad.hvkitref
hv-reports: hv-proof hv-mismatch hv-ssn hv-kitref

.PHONY: ring ring-hv ringcheck
ring: $(PY)
	$(PY) -m umbrellapad.ring

# the mixed ring: the same 1.8 V core with 3.3 V I/O (umb_io_hv_* on VDDIO / VSSIO, VCCD /
# VSSD supply pads), OpenROAD, merged DRC / LVS, STA at the 3.3 V corners (build/ring_hv/)
ring-hv: $(PY)
	$(PY) -m umbrellapad.ring --hv

ringcheck: $(PY)
	$(PY) -m umbrellapad.ringcheck $(DEF)

cell: $(PY)
	$(PY) -m umbrellapad.flow all $(CELL)

# after a check and a characterization (the sign-off runs both)
.PHONY: libcheck cases
libcheck: $(PY)
	$(PY) -m umbrellapad.libcheck
	$(PY) -m umbrellapad.vlogcheck

cases: $(PY)
	$(PY) -m umbrellapad.cases

test: $(PY) $(PEX)
	$(PY) -m umbrellapad.signoff

$(PY):
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt

venv: $(PY)

clean:
	rm -rf build
