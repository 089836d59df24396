PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

# print each stage's wall time, keeping its exit status
TIMED = bash -c 'start=$$SECONDS; "$${@:2}"; status=$$?; echo "== stage $$1: $$((SECONDS - start)) s (exit $$status)"; exit $$status' timed

.PHONY: lib sample netlist test signoff check report

lib:
	@$(TIMED) lib $(PYTHON) -m gistwire lib

sample:
	@$(TIMED) sample $(PYTHON) -m gistwire sample

netlist:
	@$(TIMED) netlist $(PYTHON) -m gistwire netlist

test:
	@$(TIMED) unit-tests $(PYTHON) -m pytest -q -m "not spice"
	@$(TIMED) spice-tests $(PYTHON) -m pytest -q -m spice

# both configurations always run, and either failing fails the target
signoff: netlist
	@$(TIMED) signoff-hd signoff run signoff/hd.toml; hd=$$?; \
	$(TIMED) signoff-hdll signoff run signoff/hdll.toml; hdll=$$?; \
	test $$hd -eq 0 -a $$hdll -eq 0

check: test sample signoff

# after make lib and make signoff: the figures of reports/characterisation.md
report:
	$(PYTHON) -m gistwire report
