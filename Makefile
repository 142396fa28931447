XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
DRAWN := biltrac_bias biltrac_ccii biltrac_wake biltrac_zmirror biltrac_buffer
NETLISTS := $(DRAWN:%=build/spice/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout extract layout-plot model model-params test plots datasheet crossings mismatch clean

# the wake-up at tt on the channel with the extracted core, as signoff sim prints it; make fails
# unless every wake-up run printed its settling time as a number
all: netlist extract
	@out=$$(signoff sim signoff/biltrac.toml wakeup --corner tt 2>&1); printf '%s\n' "$$out"; \
	runs=$$(printf '%s\n' "$$out" | grep -c '^wakeup .*: '); \
	figures=$$(printf '%s\n' "$$out" | grep -cE '^wakeup .*: (.* )?t_settle_us=-?[0-9]'); \
	if [ "$$runs" -eq 0 ] || [ "$$figures" -ne "$$runs" ]; then \
	  echo "make: $$figures of $$runs wake-up runs printed a t_settle_us figure" >&2; exit 1; fi

netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice $(HOME)/.xschem
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x -o ../build/spice \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $*.sch
	test -s $@

# the drawn conveyor core, from the kit's PCells and the sizes in its netlist
# The kit's PCell library writes each preprocessed PCell to <temp folder>/<name>_pre.py and deletes
# it after loading, so two KLayouts on one temp folder can take each other's file away (both
# configurations and their faults build side by side). Each KLayout here gets a folder of its own.
klayout = tmp=$$(mktemp -d) || exit 1; TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r $(1); status=$$?; rm -rf $$tmp; exit $$status

layout: build/gds/biltrac_ccii.gds

build/gds/biltrac_ccii.gds: layout/ccii_core.py build/spice/biltrac_ccii.spice
	@mkdir -p build/gds
	rm -f $@
	$(call klayout,layout/ccii_core.py)
	test -s $@

# the core's extraction, less its couplings under 0.1 fF, which the benches simulate
extract: build/extracted/biltrac_ccii.trimmed.spice

build/extracted/biltrac_ccii.trimmed.spice: build/gds/biltrac_ccii.gds layout/trim_couplings.py
	signoff extract layout/extract.toml biltrac_ccii
	python3 layout/trim_couplings.py build/extracted/biltrac_ccii.spice $@

# the picture of the drawn core, committed as doc/ccii_core.png
layout-plot: build/gds/biltrac_ccii.gds
	$(call klayout,doc/plot_layout.py)

# the real-number model under Verilator: the wake-up that the model bench runs, and 10,000 bursts
VERILATOR := verilator --binary -Wall -Wno-DECLFILENAME

model: build/model/wakeup/Vwakeup_tb build/model/bursts/Vbursts_tb
	build/model/bursts/Vbursts_tb +params=model/tt.params +bursts=10000 +seed=20261225

build/model/wakeup/Vwakeup_tb: model/biltrac.sv model/wakeup_tb.sv
	@mkdir -p build/model
	$(VERILATOR) --top-module wakeup_tb -Mdir build/model/wakeup $^

build/model/bursts/Vbursts_tb: model/biltrac.sv model/bursts_tb.sv
	@mkdir -p build/model
	$(VERILATOR) --no-sched-zero-delay --top-module bursts_tb -Mdir build/model/bursts $^

# the bursts' parameter table, from the model bench's block runs at tt; committed as model/tt.params,
# with the two bad tables of the model's tests that are made from it
model-params: netlist extract build/model/wakeup/Vwakeup_tb
	signoff sim signoff/biltrac.toml model --corner tt --out build/model/params
	python3 benches/model.py table build/model/params/spec/model > model/tt.params.new
	mv model/tt.params.new model/tt.params
	python3 tests/cases/make_params.py

clean:
	rm -rf build

# both configurations and the burst replay run side by side, since the shorter ones would
# otherwise leave cores idle; the channel's, the longest, runs at normal priority and the others
# at nice 10, so that they mostly take the cores that it leaves idle (in its fault check half of
# them); their reports are printed in turn afterwards
test: netlist extract build/model/wakeup/Vwakeup_tb build/model/bursts/Vbursts_tb
	python3 -m pytest -q tests
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  prio=10; [ $$config = signoff/biltrac.toml ] && prio=0; \
	  nice -n $$prio signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; nice -n 10 $(MAKE) --no-print-directory model > build/logs/model.log 2>&1 || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/logs/model.log; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# needs matplotlib; the pictures are committed under doc/. A missed row does not stop the plot,
# which shows the ss_cold run whatever it measured; the old run is removed first, so that a run
# that breaks off leaves nothing to plot. make crossings and make mismatch do the same.
WAKE_RUN := build/signoff/biltrac.sim.wakeup/spec/wakeup
plots: netlist extract
	rm -rf build/signoff/biltrac.sim.wakeup
	-signoff sim signoff/biltrac.toml wakeup --corner ss_cold
	python3 doc/plot_wakeup.py $(WAKE_RUN)/ss_cold_ix_2e-06_vy_2.0/wakeup_nodes.txt doc/wakeup_ss_cold.png \
	  "wakeup bench, ss_cold, IX = 2 uA, VY = 2.0 V, extracted core"

# the datasheet's tables and plots, from the last signoff run of both configurations; a plot drawn
# at the point that a row picks is left out, with a sentence saying so, where the run gave that row
# no value; needs matplotlib
datasheet:
	python3 doc/datasheet.py build/signoff/biltrac build/signoff/ccii "signoff run on $$(git describe --always --dirty)"

# the crossings of the ranges outside the sign-off corners; its table is committed, misses too
CROSSINGS := tt_hot_low,ff_hot_low,fs_room,sf_room,fs_cold_high,sf_hot_high,ss_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs
BENCHES := wakeup offset zgain rx loop buffer idd_on idd_off startup ready transfer
crossings: netlist extract
	rm -rf build/crossings
	-signoff sim runs/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings
	{ echo "Generated by make crossings from build/crossings/spec/table.md; do not edit."; echo; \
	  cat build/crossings/spec/table.md; } > runs/crossings.md

# 300 samples at each of three points, typical corner; its table is committed, misses too
mismatch: netlist extract
	rm -rf build/mismatch
	-signoff sim runs/mismatch.toml mismatch --corner tt --samples 300 --out build/mismatch
	{ echo "Generated by make mismatch from build/mismatch/spec/table.md; do not edit."; echo; \
	  cat build/mismatch/spec/table.md; } > runs/mismatch.md
