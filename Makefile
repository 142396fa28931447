XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := biltrac_bias biltrac_ccii biltrac_zmirror biltrac_buffer
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist schematics test plots clean
.PRECIOUS: xschem/%.sch xschem/%.sym

all: netlist
	signoff sim signoff/biltrac.toml wakeup --corner tt | grep -E 't_settle_us|wakeup'

schematics: $(CELLS:%=xschem/%.sch)

netlist: $(NETLISTS)

xschem/%.sch xschem/%.sym: xschem/src/%.net xschem/draw.py
	python3 xschem/draw.py $<

build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice $(HOME)/.xschem
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x -o ../build/spice \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $*.sch
	test -s $@

clean:
	rm -rf build

test: netlist
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# needs matplotlib; the pictures are committed under doc/
WAKE_RUN := build/signoff/biltrac.sim.wakeup/spec/wakeup
plots: netlist
	signoff sim signoff/biltrac.toml wakeup --corner ss_cold
	python3 doc/plot_wakeup.py $(WAKE_RUN)/ss_cold_ix_2e-06_vy_2.0/wakeup_nodes.txt doc/wakeup_ss_cold.png \
	  "wakeup bench, ss_cold, IX = 2 uA, VY = 2.0 V, schematic"
