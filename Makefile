XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := build/layout/dac_core.gds build/layout/ota1.gds

.PHONY: all deps netlist layout trim test modulator signoff stress crossings
all: netlist layout

deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; they are restored so that decks can include the file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@

build/cells.spice: $(NETLISTS)
	cat $^ > $@

# magic writes its rppd without EXTBlock, which is added to the GDS afterwards
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

trim: build/cells.spice deps
	python3 tools/rc_trim.py --write build/trim --netlist build/cells.spice

test: deps
	python3 -m pytest -q tests design

modulator: netlist layout deps
	signoff sim signoff/sibstream.toml modulator --corner tt --out build/modulator
	python3 tools/spectrum_plot.py build/modulator build/spectrum.png

signoff: netlist layout deps
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config -j $$(nproc) || exit 1; done
