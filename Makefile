SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := build/layout/dac_core.gds build/layout/ota1.gds
EXTRACTED := build/extracted_own/dac_core.spice build/extracted_own/ota1.spice

.PHONY: all deps netlist layout extracted trim test modulator signoff stress crossings sndr-tt logic flow model-records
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
layout: $(LAYOUTS) $(EXTRACTED)

extracted: $(EXTRACTED)

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# magic writes every finger apart; extract_netlist.py merges them by schematic device
build/extracted_own/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.tcl layout/extract_netlist.py
	@mkdir -p $(@D)/$*
	rm -f $@ $(@D)/$*/magic.spice
	EXTRACT_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > $(@D)/$*.log 2>&1
	@test -s $(@D)/$*/magic.spice || { tail -20 $(@D)/$*.log; exit 1; }
	$(PYTHON_EXE) layout/extract_netlist.py $(@D)/$*/magic.spice build/xschem/$*.spice $@

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

trim: build/cells.spice deps
	python3 tools/rc_trim.py --write build/trim --netlist build/cells.spice

test: deps netlist
	python3 -m pytest -q tests design

modulator: netlist layout deps
	signoff sim signoff/sibstream.toml modulator --corner tt --out build/modulator
	python3 tools/spectrum_plot.py build/modulator build/spectrum.png

logic: deps
	signoff sim signoff/sibstream.toml logic --out build/logic

flow: deps
	signoff sim signoff/sibstream.toml flow --out build/flow

# DC transfer from -1 to 1 FS, SNDR against amplitude and against jitter from the model at each corner, with
# parameters from model bench runs; the transistor points come from the last sign-off run, where there is one
SIGNOFF_DCTRANSFER := $(wildcard build/signoff/sibstream/spec/dctransfer)

model-records: deps
	signoff sim signoff/sibstream.toml model --corner tt,slow_cold,fast_hot -j 3 --out build/model-records/bench
	python3 tools/model_records.py --jobs $(JOBS) --out build/model-records --doc doc \
	  --params $(foreach corner,tt slow_cold fast_hot,$(corner)=build/model-records/bench/spec/model/$(corner)/params.txt) \
	  $(if $(SIGNOFF_DCTRANSFER),--transistors $(SIGNOFF_DCTRANSFER)) | tee build/model-records.txt
	python3 tools/noise_plot.py doc/noise_density.png \
	  $(foreach corner,tt slow_cold fast_hot,$(corner)=build/model-records/bench/spec/model/$(corner)/noise.txt)

# four transistor records at tt with the input sine at four phases, about an hour on four cores, beside
# the model's figure for the same records with the parameters of a model bench run at tt
sndr-tt: netlist layout deps
	signoff sim signoff/sibstream.toml modulator --corner tt --at phase_deg=0,90,180,270 -j 4 --out build/sndr-tt
	signoff sim signoff/sibstream.toml model --corner tt --out build/sndr-tt-model
	python3 tools/sndr_records.py build/sndr-tt/spec/modulator/tt_phase_deg_* \
	  --params build/sndr-tt-model/spec/model/tt/params.txt --out build/sndr-tt-model/records | tee build/sndr-tt.txt

signoff: netlist layout deps
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config -j $$(nproc) || exit 1; done

# twenty whole-circuit runs at tt and slow_cold over the input range, eight of them with mismatch, and the
# fast_hot run at -0.8 FS that once stopped, with the DAC core's capacitors scaled, outside CI;
# the table records every stop and every operating-point fallback
JOBS ?= $(shell nproc)
STRESS_SCALES := 0.999 1.001 1.002

stress: netlist layout deps
	rm -rf build/stress
	-signoff sim signoff/sibstream.toml dctransfer --corner tt --at vin_fs=-0.44,-0.08,0.28,0.64 --samples 0 -j $(JOBS) --out build/stress/tt
	-signoff sim signoff/sibstream.toml dctransfer --corner tt --at vin_fs=-0.8,0.8 --samples 2 --seed 3 -j $(JOBS) --out build/stress/tt_mismatch
	-signoff sim signoff/sibstream.toml dctransfer --corner slow_cold --at vin_fs=-0.62,-0.26,0.1,0.46 --samples 0 -j $(JOBS) --out build/stress/slow_cold
	-signoff sim signoff/sibstream.toml dctransfer --corner slow_cold --at vin_fs=-0.7,0.7 --samples 2 --seed 4 -j $(JOBS) --out build/stress/slow_cold_mismatch
	for scale in $(STRESS_SCALES); do python3 tools/scale_caps.py build/extracted_own/dac_core.spice $$scale build/stress_caps/dac_core_x$$scale.spice || exit 1; done
	for scale in $(STRESS_SCALES); do \
	  signoff sim signoff/sibstream.toml dctransfer --corner fast_hot --at vin_fs=-0.8 --samples 0 \
	    -D dac_core_extracted=build/stress_caps/dac_core_x$$scale.spice --out build/stress/fast_hot_caps_x$$scale & \
	done; wait
	python3 tools/sweep_report.py build/stress "Stress runs" error_pct offset_corrected_pct x1_peak_v x2_peak_v tap_errors op_method > build/stress.rst; \
	  status=$$?; cp build/stress.rst doc/stress_table.rst; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSS_CORNERS := ss_bcs_cold ff_low_hot ff_wcs_hot ss_wcs_hot
CROSS_BENCHES := ota1_loop ota2_loop cmfb_loop ota_swing noise comparator dac_taps tap_sign rc

crossings: netlist layout deps
	rm -rf build/crossings
	for corner in $(CROSS_CORNERS); do \
	  for bench in $(CROSS_BENCHES); do echo "$$bench --corner $$corner --out build/crossings/$$bench-$$corner"; done; \
	  echo "dctransfer --corner $$corner --at vin_fs=0.8 --samples 0 --out build/crossings/dctransfer-$$corner"; \
	done > build/crossings.list
	echo "dctransfer --corner slow_cold_cm055 --at vin_fs=0.8 --samples 0 --out build/crossings/dctransfer-slow_cold_cm055" >> build/crossings.list
	-xargs -P $(JOBS) -L 1 signoff sim sweeps/crossings.toml < build/crossings.list
	python3 tools/sweep_report.py build/crossings "Crossing runs" gain_db pm_deg pm1_deg pm2_deg cm1_shift_mv cm2_shift_mv \
	  x1_range_v x2_range_v inband_uv hold_margin_ps sign_errors error_pct x1_peak_v x2_peak_v op_method trim1_code trim2_code \
	  > build/crossings.rst; status=$$?; cp build/crossings.rst doc/crossings_table.rst; exit $$status
