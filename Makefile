# kontakt_sc: build the library and its reports (`make`), run every sign-off test (`make test`).
# PDK_ROOT and PDK come from the environment; FLOW_HOME too for the routed block.

PYTHON ?= python3
JOBS   ?= $(shell nproc)
BUILD  := build
GDS    := $(BUILD)/gds
STAMP  := $(BUILD)/.requirements

.PHONY: all setup gds views lef liberty verify dc noise pictures datasheet reports test clean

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

# DC figures of the cells without inputs (decap C and leakage, tie levels), noise margins with the
# transfer curves, layout pictures: reports/ and cells/<family>/<cell>.{layout,transfer}.png.
dc: gds
	$(PYTHON) -m signoff.dc_bench report reports --jobs $(JOBS)

noise: gds
	$(PYTHON) -m signoff.noise_margin report reports/noise_margins.md --jobs $(JOBS)

pictures: gds
	$(PYTHON) -m signoff.pictures $(GDS)

# The independent bench (signoff/verify.py) re-simulates every committed Liberty figure; the
# datasheets read its report for the leakage beside the kit's cells.
verify: liberty
	$(PYTHON) -m signoff.verify report reports --jobs $(JOBS)

datasheet: liberty lef verify dc noise pictures
	$(PYTHON) -m signoff.datasheet

# Short reports: the routed block's timing at every corner against its spec (runs the ORFS flow into
# build/run/block_report) and the QA kit over it; the QA kit over sky130_fd_sc_hd, one report per
# check, its bench (every check over the kit on 2 workers against one read of its GDS); our cells.
reports: gds
	$(PYTHON) -m signoff.block timing-report $(BUILD)/run/block_report reports/block_timing.md
	$(PYTHON) -m kontaktlint block --report reports/block_qa.md \
	  --gds "$$($(PYTHON) -c 'import sys; from pathlib import Path; from signoff import block; print(block.results_dir(Path(sys.argv[1])) / "6_final.gds")' $(BUILD)/run/block_report/flow)"
	$(PYTHON) -m kontaktlint kit --out reports --ours $(GDS)/kontakt_sc.gds --jobs $(JOBS)
	$(PYTHON) -m kontaktlint kit --bench --jobs 2
	$(PYTHON) -m kontaktlint --gds $(GDS)/kontakt_sc.gds $(foreach lef,$(wildcard cells/*/kontakt_sc__*.lef),--lef $(lef))

test: gds
	@echo "== GAPS.md: figures not yet met =="; cat GAPS.md; echo
	$(PYTHON) -m pytest -n $(JOBS) --dist loadfile

clean:
	rm -rf $(BUILD)
