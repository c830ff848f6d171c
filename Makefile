# kontakt_sc: build the library and its reports (`make`), run every sign-off test (`make test`).
# PDK_ROOT and PDK come from the environment; FLOW_HOME too for the routed block.

PYTHON ?= python3
JOBS   ?= $(shell nproc)
BUILD  := build
GDS    := $(BUILD)/gds
STAMP  := $(BUILD)/.requirements

.PHONY: all setup gds views lef liberty datasheet reports test clean

all: views reports

setup: $(STAMP)
$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(BUILD) && touch $@

gds: setup
	$(PYTHON) -m cells.build $(GDS)

# Committed views, regenerated from the GDS: LEF by Magic, Liberty by our ngspice characterization,
# Verilog models from the Liberty.
views: lef liberty datasheet

lef: gds
	$(PYTHON) -m signoff.magic lef $(GDS) cells

liberty: gds
	$(PYTHON) -m signoff.characterize $(GDS) lib cells --jobs $(JOBS)

datasheet: liberty lef
	$(PYTHON) -m signoff.datasheet

# Short reports: the QA kit over sky130_fd_sc_hd, our cells beside the kit's.
reports: gds
	$(PYTHON) -m kontaktlint kit --out reports --ours $(GDS)/kontakt_sc.gds
	$(PYTHON) -m kontaktlint --gds $(GDS)/kontakt_sc.gds --lef cells/inv/kontakt_sc__inv_2.lef --lef cells/tap/kontakt_sc__tap_1.lef

test: gds
	@echo "== GAPS.md: figures not yet met =="; cat GAPS.md; echo
	$(PYTHON) -m pytest -n $(JOBS) --dist loadfile

clean:
	rm -rf $(BUILD)
