# Ellna build and verification

PYTHON := .venv/bin/python
CONFIG := signoff/ellna.toml
CORNER ?= tt_1v80_27
TYPICAL := tt_1v80_27
# Python with the klayout module, for the drawing
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
GDS := build/gds/ellna_lna1.gds
# the drawing follows its script, so every target that simulates the amplifier draws it first
GDS_SOURCES := layout/ellna_lna1.py layout/ellna_draw.py

CROSSINGS := ss_lowrc_1v62_85 ss_lowrc_1v62_m40 ss_highrc_1v98_m40 ss_lowrc_1v98_m40 \
  ff_highrc_1v98_m40 ff_highrc_1v62_85 ff_lowrc_1v62_85 fs_1v62_m40 sf_1v62_85
CROSSING_BENCHES := trim current function stability startup headroom loopgain
JOBS ?= 1

MODEL_RUNS := build/signoff/ellna.sim.model/spec/model
TWOTONE_RUNS := build/signoff/twotone.sim.twotone/spec/twotone
IIP3_CORNERS := tt_1v80_27 ss_1v62_m40
DATASHEET_BENCHES := trim function stability startup headroom loopgain model
CORNERS := tt_1v80_27 ss_1v62_m40 ss_1v62_85 ff_1v98_m40 ff_1v98_85
PART_CORNERS := tt_1v80_27 ss_1v80_27 ff_1v80_27 ss_lowrc_1v80_27 ff_highrc_1v80_27 fs_1v80_27 sf_1v80_27

# a drawing cut short by an error is removed, so the next make draws it again
.DELETE_ON_ERROR:

.PHONY: all sim corners trim plots test check crossings gds layout layout-plot model iip3 touchstone compression datasheet clean

all: sim

$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PYTHON)

# Draw the input stage from its size table
$(GDS): $(GDS_SOURCES)
	mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/ellna_lna1.py $@

gds: $(GDS)

# Run the whole amplifier at typical: trim, S-parameters, noise and supply current
sim: $(PYTHON) $(GDS)
	signoff sim $(CONFIG) trim --corner $(TYPICAL) --samples 0
	signoff sim $(CONFIG) current --corner $(TYPICAL)
	@cat build/signoff/ellna.sim.trim/spec/table.md build/signoff/ellna.sim.current/spec/table.md

# Repeat at every corner, with the mismatch samples of the rows
corners: $(PYTHON) $(GDS)
	signoff sim $(CONFIG) trim
	signoff sim $(CONFIG) current

# Plot the typical run of make sim into doc/
plots: sim
	$(PYTHON) -m ellna.plots build/signoff/ellna.sim.trim/spec/trim/$(TYPICAL) doc/ellna_$(TYPICAL).png --title "Ellna at $(TYPICAL) after trim, input stage extracted"

# Production trim at one corner
trim: $(PYTHON) $(GDS)
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0

# Run every bench at every crossing, then tabulate what each run judged.
# Each bench keeps one run folder, so benches run side by side and crossings one after another.
crossings: $(PYTHON) $(GDS)
	@test $(JOBS) -ge 1 -a $(JOBS) -le 4 || { echo "make crossings: JOBS must be 1 to 4"; exit 1; }
	rm -rf build/crossings
	@status=0; \
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P $(JOBS) -I BENCH sh runs/crossings.sh BENCH $(CROSSINGS) || status=1; \
	$(PYTHON) -m ellna.crossings build/crossings --benches $(CROSSING_BENCHES) --corners $(CROSSINGS) > build/crossings/tables.md || status=1; \
	cat build/crossings/tables.md; \
	exit $$status

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# Sign off the drawn stage, then rerun the amplifier with its extraction
layout: $(PYTHON) $(GDS)
	signoff run signoff/ellna_lna1.toml
	signoff sim $(CONFIG) trim --corner $(TYPICAL) --samples 0
	@cat build/signoff/ellna.sim.trim/spec/table.md

# Picture of the drawn stage for the documents
layout-plot: $(GDS)
	GDS=$(GDS) PNG=doc/ellna_lna1_layout.png klayout -zz -r layout/snapshot.py

check: test $(GDS)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Fit the model at typical, print its figures and record them
model: $(PYTHON) $(GDS)
	git describe --always --dirty > build/model.commit
	signoff sim $(CONFIG) model --corner $(TYPICAL)
	$(PYTHON) -m ellna.records --commit $$(cat build/model.commit) model $(MODEL_RUNS)/$(TYPICAL) \
	  --corner $(TYPICAL) --command "make model" > build/model.rst
	mv build/model.rst doc/model.rst
	@sed -n '/^Parameters/,$$p' doc/model.rst

# Two-tone on the model at every corner, then the longer transistor runs, recorded in doc/
iip3: $(PYTHON) $(GDS)
	rm -rf build/iip3
	mkdir -p build/iip3
	git describe --always --dirty > build/iip3/commit
	signoff sim $(CONFIG) model
	@for folder in $(MODEL_RUNS)/*/; do \
	  mkdir -p build/iip3/model/$$(basename $$folder); \
	  cp $$folder/command.log $$folder/model_sweep.csv build/iip3/model/$$(basename $$folder)/ || exit 1; \
	done
	@for corner in $(IIP3_CORNERS); do \
	  echo "signoff sim runs/twotone.toml twotone --corner $$corner"; \
	  signoff sim runs/twotone.toml twotone --corner $$corner || exit 1; \
	  mkdir -p build/iip3/transistors/$$corner; \
	  cp $(TWOTONE_RUNS)/$$corner/command.log build/iip3/transistors/$$corner/ || exit 1; \
	done
	$(PYTHON) -m ellna.records --commit $$(cat build/iip3/commit) iip3 build/iip3/model build/iip3/transistors \
	  --model-command "signoff sim $(CONFIG) model" \
	  $(foreach corner,$(IIP3_CORNERS),--transistor-command "signoff sim runs/twotone.toml twotone --corner $(corner)") \
	  > build/iip3.rst
	mv build/iip3.rst doc/iip3.rst
	@cat doc/iip3.rst

# Step one tone through compression at each corner and record it with S12 in doc/compression.rst
compression: $(PYTHON) $(GDS)
	rm -rf build/compression
	mkdir -p build/compression
	git describe --always --dirty > build/compression/commit
	@for corner in $(CORNERS); do \
	  echo "signoff sim runs/datasheet.toml compression --corner $$corner"; \
	  signoff sim runs/datasheet.toml compression --corner $$corner || exit 1; \
	  mkdir -p build/compression/$$corner; \
	  cp build/signoff/datasheet.sim.compression/spec/compression/$$corner/command.log build/compression/$$corner/ || exit 1; \
	done
	$(PYTHON) -m ellna.records --commit $$(cat build/compression/commit) compression build/compression \
	  --command "signoff sim runs/datasheet.toml compression --corner CORNER" > build/compression.rst
	mv build/compression.rst doc/compression.rst
	@cat doc/compression.rst

# Write the S-parameters at the picked code at each corner into build/touchstone/
touchstone: $(PYTHON) $(GDS)
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) trim --corner $$corner --samples 0 || exit 1; \
	  $(PYTHON) -m ellna.touchstone build/signoff/ellna.sim.trim/spec/trim/$$corner build/touchstone/ellna_$$corner.s2p \
	    --corner $$corner --netlists build/signoff/ellna.sim.trim/netlists || exit 1; \
	done

# Run every bench at every corner, then write the datasheet's tables and plots into doc/.
# The two-tone plot reads the runs of make iip3, which must come first.
datasheet: $(PYTHON) $(GDS)
	@test -d build/iip3/transistors || { echo "make datasheet: run make iip3 first"; exit 1; }
	git describe --always --dirty > build/datasheet.commit
	$(LAYOUT_PYTHON) layout/ellna_lna1.py $(GDS) | tee build/gds/size.txt
	@for bench in $(DATASHEET_BENCHES); do \
	  echo "signoff sim $(CONFIG) $$bench"; \
	  signoff sim $(CONFIG) $$bench; \
	done
	@# idd is a row at code 8 only, so the sweep exits 1 where codes 0 or 15 pass 23 mA; the table
	@# reader below fails on a run that gave no figure
	signoff sim $(CONFIG) current --at code=0,8,15 || echo "make datasheet: the current sweep exited $$?; idd is judged at codes 0 and 15 too, see the table Supply current"
	rm -rf build/part
	@for corner in $(PART_CORNERS); do \
	  echo "signoff sim runs/datasheet.toml part --corner $$corner"; \
	  signoff sim runs/datasheet.toml part --corner $$corner; \
	  mkdir -p build/part/$$corner; \
	  cp build/signoff/datasheet.sim.part/spec/part/$$corner/command.log build/part/$$corner/ || exit 1; \
	done
	$(PYTHON) -m ellna.datasheet build/signoff --iip3 build/iip3 --part build/part --area build/gds/size.txt \
	  --out doc --command "make datasheet" --commit $$(cat build/datasheet.commit)

clean:
	rm -rf build
