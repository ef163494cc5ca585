XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := pixel3t col_load cds_ota cds_network buf_ota trim_dac level_shift sleep_drive bias_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/column.toml
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout plot plots read crossings offset-spread model-params transfer trim-offsets test-trim test-model flow test clean

all: netlists layout

netlists: $(NETLISTS)

# xschem needs its user folder and in-memory undo when several start at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >/dev/null
	@test -s $@

layout: build/layout/buf_ota.gds build/layout/cds_ota.gds build/layout/cds_network.gds

# magic leaves its exit status at 0 when the script stops, so the GDS is removed first
build/layout/%.gds: layout/%.tcl layout/rows.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >$(@D)/$*.log 2>&1 </dev/null
	@test -s $@ || { tail -n 20 $(@D)/$*.log; exit 1; }

# the committed pictures of the drawn cells, from their GDS
plot: layout
	$(PYTHON_EXE) doc/plot_layout.py build/layout/buf_ota.gds doc/buf_ota_layout.png
	$(PYTHON_EXE) doc/plot_layout.py build/layout/cds_ota.gds doc/cds_ota_layout.png
	$(PYTHON_EXE) doc/plot_layout.py build/layout/cds_network.gds doc/cds_network_layout.png

# the datasheet's curves from a sign-off run's folders; matplotlib is needed here only
PLOT_PYTHON ?= python3
PLOT_RUN    ?= build/signoff/column
PLOT_NAME   ?= $(PLOT_RUN)
plots: trim-offsets
	$(PLOT_PYTHON) doc/plot_datasheet.py $(PLOT_RUN) doc build/model/trim_transfer.csv "$(PLOT_NAME)"

read: netlists layout
	signoff sim $(CONFIG) read --corner tt

# the shortest bench of each block at the crossings of the specification's ranges, outside CI
crossings: netlists
	signoff run crossings/crossings.toml

# untrimmed offset over 300 mismatch samples, outside CI
offset-spread: netlists layout
	signoff sim $(CONFIG) offset --corner tt --samples 300

# the model's typical parameters, which the trim tests and the logic bench read
model-params: netlists layout
	signoff sim $(CONFIG) model --corner tt --out build/signoff/model-params
	{ echo "# Written by benches/model.tcl at tt (make model-params), from the column with the"; \
	  echo "# drawn cells extracted; the trim tests and the logic bench read it."; \
	  cat build/signoff/model-params/spec/model/tt/params.txt; } > tests/cases/column_tt.params

# records on the model, outside CI
transfer:
	tclsh model/transfer.tcl

trim-offsets:
	tclsh model/trim_offsets.tcl

# the trim procedure's own tests on the model, and the model bench's readers
# and measures on known inputs
test-trim:
	tclsh tests/trim_model.tcl

test-model: build/netlist/cds_network.spice
	tclsh tests/model_bench.tcl

# the trim register through the stock OpenROAD flow, timed at slow and fast
flow:
	tclsh flow/run.tcl build/flow

# every configuration in signoff/, then the open items; only PASS or OPEN goes on
test: test-trim test-model netlists layout
	@mkdir -p build
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
