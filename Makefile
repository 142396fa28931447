XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := biltrac_bias biltrac_ccii biltrac_zmirror biltrac_buffer
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist schematics test clean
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
