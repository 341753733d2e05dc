# timeshaped-beta-channel

CONFIG ?= signoff/channel.toml
BENCH ?= chain
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: chain model sim unit layout layout-png antenna signoff test pending crossings sequencer flow datasheet results clean

# ten 2 fC events through the whole channel at tt: counts, pulse widths, CSA step
chain: layout
	signoff sim $(CONFIG) chain --corner tt

# block runs, then the channel model against the transistors on the same events, at one corner
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER)

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m unittest discover -s tests -v

# drawn blocks: build/layout/CELL.gds from each klayout.db script, and their pictures in doc/
DRAWN = csa comparator
layout:
	for cell in $(DRAWN); do klayout -zz -r layout/$$cell.py || exit 1; done

layout-png: layout
	for cell in $(DRAWN); do klayout -zz -rd cell=$$cell -r layout/picture.py || exit 1; done

# the kit's antenna deck on each drawn block, which signoff leaves out; fails on any marker
antenna: layout
	@mkdir -p build/antenna
	@failed=0; for cell in $(DRAWN); do \
		klayout -b -r $(KLAYOUT_PATH)/tech/drc/rule_decks/antenna.drc -rd input=$(CURDIR)/build/layout/$$cell.gds \
			-rd topcell=$$cell -rd report=$(CURDIR)/build/antenna/$$cell.lyrdb -rd log=$(CURDIR)/build/antenna/$$cell.log \
			-rd threads=1 > /dev/null || failed=1; \
		$(PYTHON) -c "import sys, klayout.rdb as r; d = r.ReportDatabase(''); d.load(sys.argv[1]); \
			n = d.num_items(); print(f'antenna: {n} markers in {sys.argv[1]}'); exit(n > 0)" \
			build/antenna/$$cell.lyrdb || failed=1; \
	done; exit $$failed

# every configuration in signoff/, each included limits file aside
signoff: layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

# each block's shortest bench at the crossings outside the sign-off corners, and slow supply
# ramps; outside CI, recorded in doc/crossings.rst
CROSSINGS = bandgap_loop csa_loop shaper_loop pair selftest_run threshold noise startup_ramp
CROSSINGS_CORES ?= 2
crossings: layout
	signoff sim crossings/crossings.toml $(CROSSINGS) -j $(CROSSINGS_CORES) --out build/signoff/crossings

# self-test sequencer in Icarus: self-checking bench with background events, and the reset test
sequencer:
	signoff sim $(CONFIG) sequencer_sim --corner tt

# the sequencer through the stock OpenROAD flow, work folders under build/flow
FLOW_CORES ?= 2
flow:
	NUM_CORES=$(FLOW_CORES) flow/run.sh

# datasheet: the plot benches at the sign-off corners, then the plots in doc/; outside CI
# The mismatch plot reads the threshold runs that `make signoff` leaves, and the pass probability
# plot the table that the sequencer bench leaves there. DATASHEET_PLOTS picks some of the plots.
DATASHEET_PLOTS ?=
datasheet: layout build/venv/.matplotlib
	signoff sim datasheet/datasheet.toml event width recovery -j 2 --out build/datasheet/benches
	build/venv/bin/python datasheet/plots.py $(DATASHEET_PLOTS)

build/venv/.matplotlib:
	$(PYTHON) -m venv build/venv
	build/venv/bin/pip install matplotlib
	touch $@

# results tables of README.md and doc/datasheet.rst and the model's defaults, from the run that
# `make test` left in the checkout RUN
RUN ?= .
results:
	$(PYTHON) doc/results.py --run $(RUN)

# CI: measurement tests, the drawn layout, then the whole sign-off run; the verdict is its last line
test: unit pending antenna signoff

clean:
	rm -rf build
