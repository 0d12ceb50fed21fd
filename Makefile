CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
KLAYOUT ?= klayout
KIT := $(PDK_ROOT)/ihp-sg13g2
BLOCKS := malgap_core malgap_amp
GDS := $(BLOCKS:%=build/gds/%.gds)
PLOTS := $(BLOCKS:%=doc/%_layout.png)

.PHONY: all typical test pytest layout plots curves curves-schematic datasheet-table model-records signoff pending clean

all: typical

typical:
	signoff sim signoff/malgap.toml vref --corner tt --samples 0
	signoff sim signoff/malgap.toml iq --corner tt
	signoff sim signoff/malgap.toml wake_pd --corner tt --at cload=20p --samples 0

test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# LAYOUT
layout: $(GDS) build/extracted/malgap_core_selft0.spice

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout $(KLAYOUT) -zz -rd output=$@ -r $<

# The core's extraction with the schematic's selft=0 on every npn13G2: with self-heating on,
# the model's thermal node stalls the simulator at zero current (sleep) and at 150 C.
build/extracted/malgap_core_selft0.spice: build/gds/malgap_core.gds ip/malgap_core.spice
	signoff extract signoff/malgap_core.toml malgap_core
	sed -E '/^X\S+ .* npn13g2 /I s/$$/ selft=0/' build/extracted/malgap_core.spice > $@
	@test $$(grep -ciE '^X\S+ .* npn13g2 .*selft=0$$' $@) -eq $$(grep -c ' npn13G2 ' ip/malgap_core.spice) || { echo "error: $@ does not give every npn13G2 of the schematic selft=0"; rm -f $@; exit 1; }

plots: $(PLOTS)

doc/%_layout.png: build/gds/%.gds layout/snapshot.py
	$(KLAYOUT) -zz -rd input=$< -rd output=$@ -r layout/snapshot.py

# DATASHEET
# signoff's output folder of `make signoff` (one report a configuration), and the malgap run in it
RUNS ?= build/signoff
RUN ?= $(RUNS)/malgap
SCHEMATIC_RUN ?= build/curves/schematic
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

# The datasheet's curves in doc/, drawn from the data files of RUN and of the schematic tc runs;
# starts no simulation, and fails on any missing or unreadable file
curves:
	$(PYTHON) -m malgap.curves --run $(RUN) --schematic $(SCHEMATIC_RUN) --out doc

# VREF over temperature from the schematics at every corner, into a folder of its own
curves-schematic:
	signoff sim signoff/malgap.toml tc --schematic --corner $(CORNERS) --samples 0 -j 2 --out $(SCHEMATIC_RUN)

# the table of every [[spec]] row in doc/datasheet.md and of the binding rows in README.md, from the reports in RUNS
datasheet-table:
	$(PYTHON) -m malgap.datasheet --runs $(RUNS) --into doc/datasheet.md --binding-into README.md

# The model's mismatch records, too long for CI: VREF over temperature and supply for
# RECORD_SAMPLES mismatch samples at tt, each from the model's block runs under that sample's draw
RECORD_SAMPLES ?= 300
RECORD_RUN ?= build/records
model-records:
	signoff sim signoff/malgap.toml model_record --corner tt --samples $(RECORD_SAMPLES) -j 4 --out $(RECORD_RUN)
	$(PYTHON) -m malgap.records $(RECORD_RUN)/spec/model_record --plot doc/model_records.png > build/model_records.md
	mv build/model_records.md doc/model_records.md

signoff: layout
	set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
