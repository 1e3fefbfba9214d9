PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mahsar.toml
export TMPDIR := /tmp

LOGIC := build/logic/sar_logic.spice
GENERATED := cells/cdac.spice benches/sfdr_stimulus.inc benches/sequence_saves.inc

.PHONY: all logic generated layout layout-plot flow convert check test sampler-offset sampler-mismatch \
  datasheet-plots model-fault clean

all: logic generated layout flow

# LOGIC
logic: $(LOGIC)

build/logic/sar_logic.json: rtl/sar_logic.sv scripts/synth_logic.tcl
	mkdir -p build/logic
	yosys -q -c scripts/synth_logic.tcl > build/logic/synth.log

$(LOGIC): build/logic/sar_logic.json scripts/logic_to_spice.py
	$(PYTHON) scripts/logic_to_spice.py build/logic/sar_logic.json $@

# LOGIC FLOW AND ITS POWER
# The stock OpenROAD flow routes the controller, then an Icarus run of the routed netlist gives
# OpenSTA the activity for its power report at 24 MHz and at 6 MHz.
FLOW_RESULTS := build/flow/results/sky130hd/sar_logic/base
FLOW_SOURCES := rtl/sar_logic.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl scripts/flow.sh
POWER_SOURCES := flow/power_tb.sv flow/power.tcl model/mahsar_model.sv benches/model_ideal.params \
  scripts/logic_power.sh meas/flow.py

flow: $(FLOW_RESULTS)/6_final.odb build/flow/power_fast.rpt build/flow/power_low.rpt

$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	mkdir -p build/flow
	scripts/flow.sh > build/flow/flow.log 2>&1 || { tail -40 build/flow/flow.log; exit 1; }
	test -s $@

build/flow/power_fast.rpt build/flow/power_low.rpt &: $(FLOW_RESULTS)/6_final.odb $(POWER_SOURCES)
	scripts/logic_power.sh

# FRONT-END LAYOUT
# Magic runs each script in build/layout, where it writes the .mag and .gds files. Every script
# sources layout/common.tcl.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/frontend.gds

build/layout/bootstrap.gds: layout/bootstrap.tcl layout/common.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/bootstrap.tcl < /dev/null > bootstrap.log 2>&1
	test -s $@

build/layout/frontend_phase.gds: layout/phase.tcl layout/common.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/phase.tcl < /dev/null > phase.log 2>&1
	test -s $@

build/layout/frontend.gds: layout/frontend.tcl layout/common.tcl build/layout/bootstrap.gds build/layout/frontend_phase.gds
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/frontend.tcl < /dev/null > frontend.log 2>&1
	test -s $@

# A PNG of the drawn front end for the README and the datasheet; committed, so made on request
layout-plot: build/layout/frontend.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/frontend.gds frontend doc/frontend_layout.png

# GENERATED NETLISTS
generated: $(GENERATED)

cells/cdac.spice: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py $@

benches/sfdr_stimulus.inc: scripts/gen_sfdr_stimulus.py
	$(PYTHON) scripts/gen_sfdr_stimulus.py $@

# The sequence and restart benches save the nodes that the stress measure judges, named both for the
# schematic and for the extracted front end.
build/extracted/frontend.spice: build/layout/frontend.gds cells/frontend.spice cells/bootstrap.spice
	$(SIGNOFF) extract signoff/frontend.toml frontend

SAVES_SOURCES := scripts/gen_sequence_saves.py meas/stress.py meas/settle.py benches/converter_rig.inc cells/mahsar.spice \
  cells/frontend.spice cells/bootstrap.spice cells/cdac.spice cells/comparator.spice cells/tripref.spice

benches/sequence_saves.inc: $(SAVES_SOURCES) build/extracted/frontend.spice
	$(PYTHON) scripts/gen_sequence_saves.py build/extracted/frontend.spice $@

# ONE CONVERSION OF EACH MODE
convert: all
	$(SIGNOFF) sim $(CONFIG) convert_fast convert_low --corner tt -j 2 --out build/convert
	@for mode in fast low; do \
	  echo "$$mode mode:"; grep "code at" build/convert/spec/convert_$$mode/tt/post.log; \
	done

# SAMPLER OFFSET WITH AND WITHOUT THE DUMMY
sampler-offset: all
	$(SIGNOFF) sim signoff/frontend.toml frontend_sample --corner tt --out build/sampler_offset
	{ echo "Written by make sampler-offset from the frontend_sample bench at tt, extracted front end."; \
	  grep -E "^(offset_mv|spread_mv|nodummy_offset_mv|nodummy_spread_mv) = " \
	    build/sampler_offset/spec/frontend_sample/tt/run.log; } > doc/sampler_offset.txt
	cat doc/sampler_offset.txt

# SAMPLER MISMATCH
# 30 fixed seeds of frontend_sample at tt on the extracted front end, written to doc/
SAMPLER_JOBS ?= 2
sampler-mismatch: all
	$(SIGNOFF) sim benches/sampler_mismatch.toml frontend_sample --corner tt --samples 30 -j $(SAMPLER_JOBS) --out build/sampler_mismatch
	$(PYTHON) scripts/sampler_mismatch.py build/sampler_mismatch/spec/frontend_sample doc/sampler_mismatch.txt

# DATASHEET PLOTS
# Drawn from a sign-off run's folder with matplotlib; committed, so made on request
DATASHEET_RUN ?= build/signoff/mahsar
DATASHEET_LABEL ?= $(DATASHEET_RUN)

datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py $(DATASHEET_RUN) doc --label "$(DATASHEET_LABEL)"

# MODEL FIGURES UNDER THE PLANTED DAC FAULT
# The model bench at tt on this tree and on a copy with the DAC fault's patch, written to
# doc/model_fault.txt. Both runs go in parallel, about an hour of CPU in all. The faulty run misses
# its rows and signoff exits non-zero there, so the record step below checks each figure instead.
MODEL_FAULT := heavy_dac_bit
MODEL_FAULT_DIR := build/model_fault
MODEL_FAULT_FIGURES := sndr_db code_diff_lsb reach mismatch_p5 mismatch_n5 mismatch_p8 pedestal_v pedestal_gain

model-fault: all
	rm -rf $(MODEL_FAULT_DIR)
	mkdir -p $(MODEL_FAULT_DIR)/tree/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(MODEL_FAULT_DIR)/tree
	cp -r build/layout build/logic $(MODEL_FAULT_DIR)/tree/build/
	cd $(MODEL_FAULT_DIR)/tree && patch -p1 < tests/faults/$(MODEL_FAULT).patch && $(MAKE) generated
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out $(MODEL_FAULT_DIR)/clean > $(MODEL_FAULT_DIR)/clean.log 2>&1 & \
	clean=$$!; \
	(cd $(MODEL_FAULT_DIR)/tree && $(SIGNOFF) sim $(abspath $(CONFIG)) model --corner tt -j 1 \
	  --out $(abspath $(MODEL_FAULT_DIR))/fault) > $(MODEL_FAULT_DIR)/fault.log 2>&1; \
	wait $$clean; true
	@set -e; \
	clean=$(MODEL_FAULT_DIR)/clean/spec/model/tt/command.log; \
	fault=$(MODEL_FAULT_DIR)/fault/spec/model/tt/command.log; \
	{ echo "Written by make model-fault from the model bench at tt (front end extracted), without and with tests/faults/$(MODEL_FAULT).patch."; \
	  echo "figure clean $(MODEL_FAULT)"; \
	  for name in $(MODEL_FAULT_FIGURES); do \
	    before=$$(sed -n "s/^$$name = //p" $$clean); after=$$(sed -n "s/^$$name = //p" $$fault); \
	    if [ -z "$$before" ] || [ -z "$$after" ]; then echo "model-fault: $$name is missing" >&2; exit 1; fi; \
	    echo "$$name $$before $$after"; \
	  done; } > doc/model_fault.txt.new
	mv doc/model_fault.txt.new doc/model_fault.txt
	cat doc/model_fault.txt

# CROSSINGS
# Each block's shortest bench at the crossings in benches/crossings.toml, outside CI, written to
# doc/crossings.rst. The front end is simulated from its extraction, or from its schematic with
# CROSSINGS_LAYOUT left empty. CROSSINGS_KEEP=1 takes the runs already logged in build/crossings.
CROSSINGS_BENCHES ?= frontend_sample,comparator_offset,pedestal,convert_fast
CROSSINGS_LAYOUT ?= build/layout
CROSSINGS_JOBS ?= 2
CROSSINGS_KEEP ?=

.PHONY: crossings
crossings: all
	$(PYTHON) scripts/crossings.py --benches $(CROSSINGS_BENCHES) --jobs $(CROSSINGS_JOBS) \
	  $(if $(CROSSINGS_LAYOUT),--layout $(CROSSINGS_LAYOUT)) $(if $(CROSSINGS_KEEP),--keep)

# TEST COMMAND
# Every configuration in signoff/ runs whole; the pending list is printed whatever the verdict.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, because the front end's alone leaves most cores idle, and
# each one's output is printed whole once both are done.
check: all test
	@mkdir -p build/check; rm -f build/check/*.status build/check/*.log; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
