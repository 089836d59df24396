PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

# print each stage's wall time, keeping its exit status
TIMED = bash -c 'start=$$SECONDS; "$${@:2}"; status=$$?; echo "== stage $$1: $$((SECONDS - start)) s (exit $$status)"; exit $$status' timed

# LIBRARY, CORNER and CELLS narrow lib and sample, for example make lib LIBRARY=hd CELLS="inv_2 buf_8"
SELECTION = $(if $(LIBRARY),--library $(LIBRARY)) $(if $(CORNER),--corner $(CORNER)) $(if $(CELLS),--cells $(CELLS))

.PHONY: lib cells rc rc-check nets nets-check wire-load wire-load-check routed-nets paths path-check sample netlist test unit-tests \
	spice-tests signoff check whole-sample report python-packages pin-check constraint-check constraint-lookup abc-check

# pip runs only when numpy, pytest, klayout or matplotlib cannot be imported
python-packages:
	@$(PYTHON) -c "import numpy, pytest, klayout.db, matplotlib" 2>/dev/null || $(PYTHON) -m pip install numpy pytest klayout matplotlib

# the steps run in this order, each reading what the one before wrote, so run it without -j
lib: cells rc nets wire-load routed-nets paths

# a full build also records the side state behind every table entry in lib/states/, which the path replay reads
cells: python-packages
	@$(TIMED) lib $(PYTHON) -m gistwire lib $(SELECTION)
	@$(if $(CELLS)$(CORNER),,$(TIMED) path-states $(PYTHON) -m gistwire path-states $(if $(LIBRARY),--library $(LIBRARY)))

# layer RC of the sky130 stack, which both twins share: rc/ and reports/layer_rc.md
rc: python-packages
	@$(TIMED) layer-rc $(PYTHON) -m gistwire layer-rc

# the CI sample of the layer RC step with its unseen-length gate, and the committed table against it
rc-check: python-packages
	@$(TIMED) layer-rc-sample $(PYTHON) -m gistwire layer-rc --sample

# every size of the seven designs on both twins, placed and globally routed with rc/: build/nets/full/ and reports/net_stats.md
nets: python-packages rc
	@$(TIMED) nets $(PYTHON) -m gistwire nets

# every block on both twins, as the wire-load fit and gate need them, against the blocks of the committed report
nets-check: python-packages
	@$(TIMED) nets $(PYTHON) -m gistwire nets --check

# wire-load forms scored by leave-one-design-out cross-validation on the training blocks, the chosen form
# gated on the held-out blocks, and the passing groups written into lib/ and lib/sample/
wire-load: python-packages
	@$(TIMED) wire-load $(PYTHON) -m gistwire wire-load

# the same cross-validation, fit and gate into the rebuilt sample, then our own checks on the candidate and written groups
wire-load-check: python-packages
	@$(TIMED) wire-load $(PYTHON) -m gistwire wire-load --sample
	@$(TIMED) wire-load-checks $(PYTHON) -m gistwire.wire_load.checks --role candidates build/wire_load/candidates/*.lib
	@$(TIMED) wire-load-checks $(PYTHON) -m gistwire.wire_load.checks --role written build/lib/sample/*.lib

# the smallest uart_fifo and crc_alu of each twin detail-routed after their global route and extracted by Magic
# over the cells' layouts, against the estimate and the wire loads: build/routed/ and reports/routed_nets.md
routed-nets: python-packages
	@$(TIMED) routed-nets $(PYTHON) -m gistwire routed-nets

# pathcheck.v and crc_alu 16 and 64 mapped with lib/ alone, and the kit-mapped crc_alu blocks, timed in OpenSTA and
# their worst paths replayed in ngspice: build/paths/ and reports/path_check.md
paths: python-packages
	@$(TIMED) paths $(PYTHON) -m gistwire path-check --lib-run

# the CI part: pathcheck.v and crc_alu 16 on both twins, every path within 10% of ngspice
path-check: python-packages
	@$(TIMED) path-check $(PYTHON) -m gistwire path-check

sample: python-packages
	@$(TIMED) sample $(PYTHON) -m gistwire sample $(SELECTION)

netlist: python-packages
	@$(TIMED) netlist $(PYTHON) -m gistwire netlist

test: unit-tests spice-tests

unit-tests: python-packages
	@$(TIMED) unit-tests $(PYTHON) -m pytest -q -m "not spice"

# after make sample, the tests take its settle models from build/results/sample instead of searching
spice-tests: python-packages
	@$(TIMED) spice-tests $(PYTHON) -m pytest -q -m spice --junitxml=build/spice-tests.xml

# both configurations always run, and either failing fails the target
signoff: netlist
	@$(TIMED) signoff-hd signoff run signoff/hd.toml; hd=$$?; \
	$(TIMED) signoff-hdll signoff run signoff/hdll.toml; hdll=$$?; \
	test $$hd -eq 0 -a $$hdll -eq 0

# rise and fall pin capacitance of the rebuilt sample against a deck of the check's own
pin-check: python-packages
	@$(TIMED) pin-check $(PYTHON) -m gistwire.checks.pin_capacitance build/lib/sample/*.lib --build build

# The sample carries no constraint groups, so both constraint checks judge the flop of lib/.
# each constraint table at its middle point, in decks of the check's own
constraint-check: python-packages
	@$(TIMED) constraint-check $(PYTHON) -m gistwire.checks.constraints lib/*.lib --build build

# each constraint table between its grid points: bilinear lookup within 5% or 2 ps of ngspice
constraint-lookup: python-packages
	@$(TIMED) constraint-lookup $(PYTHON) -m gistwire.checks.constraint_lookup lib/*.lib --build build

# signoff compares lib/sample with build/lib/sample, so check always rebuilds the whole sample.
# Run it without -j, as spice-tests has to follow sample to read the settle models just built.
check: whole-sample unit-tests rc-check nets-check sample wire-load-check abc-check path-check spice-tests pin-check \
	constraint-check constraint-lookup signoff

# Yosys and ABC map rtl/mac.v with each written Liberty. A file without a two-input gate cannot be mapped
# (exit 2), which passes here only while signoff/pending lists it.
ABC_FILES = lib/*.lib lib/sample/*.lib build/lib/sample/*.lib build/wire_load/candidates/*.lib
abc-check: python-packages
	@$(TIMED) abc-mapping bash -c '$(PYTHON) -m gistwire.checks.abc_mapping $(ABC_FILES); status=$$?; \
	test $$status -eq 0 || { test $$status -eq 2 && grep -q "^gistwire:abc_mapping_sample " signoff/pending; }'

whole-sample:
	@$(if $(LIBRARY)$(CORNER)$(CELLS),echo "make check rebuilds the whole CI sample and takes no LIBRARY or CORNER or CELLS" >&2; exit 1)

# after make lib and make signoff: the figures of reports/characterisation.md, with the direct value at every
# point of the constraint lookup check
report: python-packages
	$(PYTHON) -m gistwire.checks.constraint_lookup lib/*.lib --build build --resolve all --record build/constraint_lookup.json
	$(PYTHON) -m gistwire report
