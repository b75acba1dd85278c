PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := PDK=ihp-sg13g2 HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
# lna_core alone, kept for tests/test_agreement.py, which holds the engine against these benches
BENCHES := tb_op tb_sp tb_noise
LNA_BENCHES := sp op noise stab startup iip3 iip2
LNA_CORNERS := tt ss_hot ff_cold
DEVICES := m1_half m1_dummy m2_pmos cc_mim rb_rppd cn_mim

.PHONY: all venv tables figures design annotate netlist devices layout guardring extract symmetry parasitics signoff supply supply-op lna-benches test studies startup-study clean FORCE

all: tables design signoff
	$(MAKE) supply

# PYTHON ENVIRONMENT
$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet --editable ".[test]"
	touch $@

venv: $(VENV)/.done

# DEVICE TABLES
# The tables command checks its own cache against the kit and the table code every time,
# and moves the stamp only when it built a table.
build/gmid/stamp: FORCE $(VENV)/.done
	$(PYTHON) -m codtank tables --plot --stamp $@

tables: build/gmid/stamp

figures: $(VENV)/.done
	$(PYTHON) -m codtank tables --figures doc/figures

# DESIGN
ENGINE := $(wildcard codtank/engine/*.py) codtank/kit.py codtank/smallsignal.py codtank/bands.py signoff/lna.limits.toml signoff/crossings.toml

build/design/lna.json: $(ENGINE) build/gmid/stamp
	$(PYTHON) -m codtank design --output $@

design: build/design/lna.json

# The committed schematic must equal this one, which signoff's rebuilt check holds.
build/design/lna_core.sch: build/design/lna.json xschem/lna_core.sch codtank/schematic.py
	$(PYTHON) -m codtank annotate --design $< --cell lna_core --schematic xschem/lna_core.sch --output $@

build/design/lna_bias.sch build/design/lna_banks.sch: build/design/%.sch: build/design/lna.json xschem/%.sch codtank/schematic.py
	$(PYTHON) -m codtank annotate --design $< --cell $* --schematic xschem/$*.sch --output $@

annotate: build/design/lna.json
	for cell in lna_core lna_bias lna_banks; do $(PYTHON) -m codtank annotate --design $< --cell $$cell || exit 1; done

# NETLISTS
build/xhome/.xschem:
	mkdir -p $@

build/netlist/lna_core.spice: xschem/lna_core.sch xschem/xschemrc | build/xhome/.xschem
	mkdir -p build/netlist
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o build/netlist -N lna_core.spice $< </dev/null
	grep -q '^\.subckt lna_core ' $@

build/netlist/tb_%.spice: xschem/tb_%.sch xschem/lna_core.sym xschem/xschemrc | build/xhome/.xschem
	mkdir -p build/netlist
	$(XSCHEM) -o build/netlist -N tb_$*.spice $< </dev/null
	grep -q '^x1 .* lna_core$$' $@

# xschem writes lna_core into the same file, below lna.
LNA_SOURCES := xschem/lna.sch xschem/lna.sym xschem/lna_bias.sch xschem/lna_bias.sym xschem/lna_banks.sch xschem/lna_banks.sym xschem/lna_core.sch xschem/lna_core.sym

build/netlist/lna.spice: $(LNA_SOURCES) xschem/xschemrc | build/xhome/.xschem
	mkdir -p build/netlist
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o build/netlist -N lna.spice $< </dev/null
	grep -q '^\.subckt lna ' $@
	grep -q '^\.subckt lna_core ' $@

build/netlist/lna_bias.spice build/netlist/lna_banks.spice: build/netlist/%.spice: xschem/%.sch xschem/xschemrc | build/xhome/.xschem
	mkdir -p build/netlist
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o build/netlist -N $*.spice $< </dev/null
	grep -q '^\.subckt $* ' $@

# The shorter stem wins, so these decks do not take the lna_core rule above.
build/netlist/tb_lna_%.spice: xschem/tb_lna_%.sch $(LNA_SOURCES) xschem/xschemrc | build/xhome/.xschem
	mkdir -p build/netlist
	$(XSCHEM) -o build/netlist -N tb_lna_$*.spice $< </dev/null
	grep -q '^x1 .* lna$$' $@

netlist: build/netlist/lna_core.spice $(BENCHES:%=build/netlist/%.spice) build/netlist/lna.spice build/netlist/lna_bias.spice \
	build/netlist/lna_banks.spice $(LNA_BENCHES:%=build/netlist/tb_lna_%.spice)

# DEVICES AND LAYOUT
build/devices/.done: magic/devices.tcl build/netlist/lna_core.spice
	# magic loads a cell of the same name from the folder and draws over it, so old cells go first
	rm -rf build/devices
	magic -dnull -noconsole -rcfile $(MAGIC_RC) magic/devices.tcl </dev/null > build/devices.log 2>&1 || (cat build/devices.log; false)
	for device in $(DEVICES); do test -s build/devices/$$device.gds || exit 1; done
	touch $@

devices: build/devices/.done

build/gds/lna_core.gds: build/devices/.done codtank/layout/lna_core.py codtank/layout/geometry.py $(VENV)/.done
	$(PYTHON) -m codtank.layout.lna_core --devices build/devices --output $@

build/devices_%/.done: magic/devices_%.tcl build/netlist/lna_%.spice
	rm -rf build/devices_$*
	magic -dnull -noconsole -rcfile $(MAGIC_RC) magic/devices_$*.tcl </dev/null > build/devices_$*.log 2>&1 || (cat build/devices_$*.log; false)
	touch $@

build/gds/lna_bias.gds build/gds/lna_banks.gds: build/gds/lna_%.gds: build/devices_%/.done codtank/layout/lna_%.py codtank/layout/geometry.py $(VENV)/.done
	$(PYTHON) -m codtank.layout.lna_$* --devices build/devices_$* --output $@

build/gds/lna.gds: build/gds/lna_core.gds build/gds/lna_bias.gds build/gds/lna_banks.gds codtank/layout/lna.py $(VENV)/.done
	$(PYTHON) -m codtank.layout.lna --output $@

layout: build/gds/lna_core.gds build/gds/lna_bias.gds build/gds/lna_banks.gds build/gds/lna.gds

guardring: build/gds/lna_core.gds build/gds/lna.gds $(VENV)/.done
	$(PYTHON) -m codtank.checks.guardring build/gds/lna_core.gds --top lna_core
	$(PYTHON) -m codtank.checks.guardring build/gds/lna.gds --top lna

# RC EXTRACTION
build/extract/lna_core.spice: magic/extract.tcl build/gds/lna_core.gds
	rm -rf build/extract
	mkdir -p build/extract
	magic -dnull -noconsole -rcfile $(MAGIC_RC) magic/extract.tcl </dev/null > build/extract/extract.log 2>&1 || (cat build/extract/extract.log; rm -f $@; false)
	for netlist in $@ build/extract/lna_core_c.spice; do grep -q '^\.subckt lna_core ' $$netlist || (echo "extract: $$netlist has no .subckt lna_core"; rm -f $@; false) || exit 1; done
	grep '^extract: ' build/extract/extract.log

build/extract_lna/lna.spice: magic/extract.tcl build/gds/lna.gds
	rm -rf build/extract_lna
	mkdir -p build/extract_lna
	EXTRACT_GDS=build/gds/lna.gds EXTRACT_TOP=lna EXTRACT_DIR=build/extract_lna magic -dnull -noconsole -rcfile $(MAGIC_RC) \
		magic/extract.tcl </dev/null > build/extract_lna/extract.log 2>&1 || (cat build/extract_lna/extract.log; rm -f $@; false)
	for netlist in $@ build/extract_lna/lna_c.spice; do grep -q '^\.subckt lna ' $$netlist || (echo "extract: $$netlist has no .subckt lna"; rm -f $@; false) || exit 1; done
	grep '^extract: ' build/extract_lna/extract.log

extract: build/extract/lna_core.spice build/extract_lna/lna.spice

symmetry: build/extract/lna_core.spice build/extract_lna/lna.spice $(VENV)/.done
	$(PYTHON) -m codtank.checks.symmetry build/extract/lna_core_c.spice --top lna_core
	$(PYTHON) -m codtank.checks.symmetry build/extract_lna/lna_c.spice --top lna

parasitics: build/extract/lna_core.spice build/extract_lna/lna.spice build/design/lna.json $(VENV)/.done
	$(PYTHON) -m codtank.checks.parasitics build/extract/lna_core_c.spice --rc build/extract/lna_core.spice \
		--design build/design/lna.json --top lna_core
	$(PYTHON) -m codtank.checks.parasitics build/extract_lna/lna_c.spice --rc build/extract_lna/lna.spice --banks \
		--design build/design/lna.json --top lna

# SIGN-OFF
signoff: netlist layout guardring symmetry parasitics build/design/lna_core.sch build/design/lna_bias.sch build/design/lna_banks.sch
	signoff run signoff/lna.toml

# SUPPLY CURRENT AGAINST THE ENGINE
# supply holds the op figures of the last signoff run. supply-op makes its own, for a copy that has
# no signoff run, and fails after the check when signoff sim failed too.
supply: $(VENV)/.done
	$(PYTHON) -m codtank.checks.supply build/signoff/lna --config signoff/lna.toml --design build/design/lna.json

supply-op: $(VENV)/.done
	rm -rf build/supply_op
	signoff sim signoff/lna.toml op --out build/supply_op; status=$$?; \
	$(PYTHON) -m codtank.checks.supply build/supply_op --config signoff/lna.toml --design build/design/lna.json \
		&& exit $$status

# LNA BENCHES ON THE SCHEMATIC, OUTSIDE CI
# signoff sim stops at 30 figures on its summary line, so every figure of the run log follows it.
# A missed row fails signoff sim too, so every run goes ahead and the target fails at the end.
lna-benches: build/netlist/lna.spice $(LNA_BENCHES:%=build/netlist/tb_lna_%.spice)
	rm -rf build/lna_benches
	mkdir -p build/lna_benches
	failed=; for bench in $(LNA_BENCHES); do for corner in $(LNA_CORNERS); do \
		run=build/lna_benches/$${bench}_$$corner; \
		signoff sim signoff/lna_schematic.toml $$bench --schematic --corner $$corner --out $$run > $$run.txt 2>&1 \
			|| failed="$$failed $$run.txt"; \
		log=$$run/spec/$$bench/$$corner/run.log; \
		if [ -f $$log ]; then sed -nE 's/^([a-z][a-z0-9_]*) *= *([-+0-9.e]+).*/\1 = \2/p' $$log >> $$run.txt; fi; \
	done; done; \
	test -z "$$failed" || { echo "lna-benches: a missed row or a failed run in$$failed"; false; }

# TESTS
# The tests run as two pytest processes at once, which nearly halves their time on two cores. TESTS_FIRST
# took 99 s of the 173 s that one process took (pytest --durations=0 on commit 5a1909d), and ran 83 s against
# the rest's 113 s without test_engine_block.py. A new file falls to the second process. The first one's
# output follows the second's.
TESTS_FIRST := tests/test_twotone_lna.py tests/test_agreement_lna.py tests/test_engine.py tests/test_tables.py \
	tests/test_twotone.py tests/test_benches_lna.py tests/test_supply.py tests/test_engine_block.py
TESTS_SECOND := $(filter-out $(TESTS_FIRST),$(sort $(wildcard tests/test_*.py)))

test: $(VENV)/.done tables design netlist
	mkdir -p build/test
	$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_FIRST) > build/test/first.txt 2>&1 & first=$$!; \
	$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_SECOND); second=$$?; \
	wait $$first; first=$$?; cat build/test/first.txt; test $$first -eq 0 && test $$second -eq 0

clean:
	rm -rf build

# DESIGN-REVIEW STUDIES, OUTSIDE CI
studies:
	mkdir -p build/studies
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/studies/
	echo 'set num_threads=1' >> build/studies/.spiceinit
	for deck in studies/*.sp; do cp $$deck build/studies/ && (cd build/studies && PDK=ihp-sg13g2 ngspice -b $$(basename $$deck)) | grep -E '^[a-z0-9_(). ]+ *= '; done

# Start-up of lna from its zero-current state, with and without MS_KICK, on the schematic at every corner and crossing
startup-study: build/netlist/lna.spice build/netlist/tb_lna_startup.spice $(VENV)/.done
	$(PYTHON) studies/startup_study.py --output build/studies/startup --report studies/startup_study.txt
