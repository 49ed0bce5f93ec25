XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist trim
all: netlist

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; they are restored so that decks can include the file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@

build/cells.spice: $(NETLISTS)
	cat $^ > $@

trim: build/cells.spice
	python3 tools/rc_trim.py --write build/trim --netlist build/cells.spice

.PHONY: test modulator signoff
test:
	python3 -m pytest -q tests design

modulator: netlist
	signoff sim signoff/sibstream.toml modulator --corner tt --out build/modulator
	python3 tools/spectrum_plot.py build/modulator build/spectrum.png

signoff: netlist
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config -j $$(nproc) || exit 1; done
