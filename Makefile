# aretank: build and check.
#   make        netlists, layouts and the model, then the main job at typical: rf, function
#               and model of aretank (5.5 GHz), rf of the 5.8 GHz variant aretank58
#   make test   what CI runs: unit tests, then signoff run on each configuration
SHELL := /bin/bash
comma := ,
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_core trim_bank esd_clamps power_clamp pad_diodes gate_clamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
# the cells drawn so far (layout/CELL.tcl)
DRAWN := lna_core trim_bank esd_clamps power_clamp pad_diodes gate_clamp

.PHONY: all netlist layout extract model main test clean crossings results layout-pictures plots linearity model-record model-card
all: main

netlist: $(NETLISTS)

# The drawn core: layout/CELL.tcl draws each leaf cell in Magic with the helpers
# of layout/draw.tcl, one run a cell.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
layout: $(LAYOUTS)

# trim_bank's rhigh resistors: Magic's GDS writer leaves out their nSD and
# EXTBlock, which layout/rhigh_marks.py adds (klayout.db) in the named marker
# cell; the other cells' GDS is Magic's as written (power_clamp's one rhigh gets
# its markers inside the Magic run, layout/power_clamp.tcl).
PYTHON_EXE ?= python3
RHIGH_MARKS_trim_bank := bank_rhigh_marks
build/layout/trim_bank.gds: layout/rhigh_marks.py

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout/$*
	@rm -f $@
	OUT=build/layout/$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 </dev/null
	@test -s build/layout/$*/$*.gds || { echo "layout: Magic wrote no GDS for $* (build/layout/$*.log)"; exit 1; }
	$(if $(RHIGH_MARKS_$*),$(PYTHON_EXE) layout/rhigh_marks.py build/layout/$*/$*.gds $@ $(RHIGH_MARKS_$*),cp build/layout/$*/$*.gds $@)

# The layout pictures doc/layout_CELL.png (not in CI): each drawn cell as
# KLayout's own layout view shows it with the kit's layer properties.
layout-pictures: layout
	@for c in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/layout/$$c.gds doc/layout_$$c.png || exit 1; done

# The project's own extracted netlists of the cells made of many alike devices:
# Magic's extraction (signoff extract) with its parallel devices merged.
MERGED := esd_clamps power_clamp
# The cells of the kit's ESD diodes, from which Magic extracts no device: their
# netlists are the schematic's devices with Magic's wiring capacitance
# (layout/esd_netlist.tcl, which says why).
ESDCELLS := pad_diodes gate_clamp
extract: $(MERGED:%=build/merged/%.spice) $(ESDCELLS:%=build/esd/%.spice)

build/esd/%.spice: build/layout/%.gds build/xschem/%.spice layout/esd_netlist.tcl
	@mkdir -p build/esd
	@rm -f $@
	CELL=$* OUT=build/esd magic -dnull -noconsole -rcfile $(MAGICRC) layout/esd_netlist.tcl > build/esd/$*.log 2>&1 </dev/null
	@test -s $@ || { cat build/esd/$*.log; echo "extract: no netlist for $* (build/esd/$*.log)"; exit 1; }

build/merged/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml layout/merge.tcl
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* > build/merged/$*.extract.log 2>&1 || { cat build/merged/$*.extract.log; exit 1; }
	tclsh layout/merge.tcl build/extracted/$*.spice $@

# The Verilog-A model, compiled by OpenVAF; the model bench loads it. Its coils'
# equation is model/coil.vams, which it includes.
model: build/model/aretank.osdi
build/model/aretank.osdi: model/aretank.va model/coil.vams
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "model: OpenVAF wrote no $@"; exit 1; }

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o . ../../$< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Every bench runs even if one misses a row; a missed row makes make fail
# at the end (the rows not met yet are in signoff/pending).
main: netlist layout extract model
	@rc=0; \
	signoff sim signoff/aretank.toml rf --corner tt || rc=1; \
	signoff sim signoff/aretank.toml function --corner tt || rc=1; \
	signoff sim signoff/aretank.toml model --corner tt || rc=1; \
	signoff sim signoff/aretank58.toml rf --corner tt || rc=1; \
	[ $$rc = 0 ] || echo "make: a row was missed at tt (signoff/pending lists those not met yet)"; \
	exit $$rc

clean:
	rm -rf build

# What CI runs. Unit tests of the project's own measurements and trim
# procedure, then signoff run on each configuration in signoff/ (the limits
# files are included by them), then the pending list and each bench's CPU time.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: netlist layout extract model
	@rc=0; set -o pipefail; \
	tclsh tests/all.tcl | tee build/tests.log || rc=1; \
	: > build/config_times.txt; \
	for c in $(CONFIGS); do t0=$$(date +%s); signoff run $$c || rc=1; \
	  echo "$$c: $$(( $$(date +%s) - t0 )) s wall (DRC, LVS, extraction, benches and faults)" >> build/config_times.txt; done; \
	echo "---- signoff/pending (open items) ----"; cat signoff/pending || rc=1; \
	echo "---- CPU time of each bench (all corners and samples, from the run's logs) ----"; \
	tclsh tests/cputime.tcl build/signoff || rc=1; \
	echo "---- wall time of each configuration's signoff run ----"; cat build/config_times.txt; \
	tail -1 build/tests.log; exit $$rc

# Recorded run (not in CI): every locked row and the block benches at the
# crossing corners of signoff/parts/crossings.toml.
crossings: netlist layout extract
	tclsh benches/crossings.tcl doc/runs/crossings.md

# The README's and the datasheet's results tables (and the datasheet's table of
# the model at each corner), from the last `signoff run` of aretank.toml and
# aretank_own.toml, and of the 5.8 GHz variant's aretank58.toml (RUNS= names
# another build folder, such as a clean clone's).
RUNS ?= build/signoff
results:
	for f in README.md doc/datasheet.md; do tclsh doc/results.tcl $$f signoff/aretank.toml $(RUNS)/aretank signoff/aretank_own.toml $(RUNS)/aretank_own signoff/aretank58.toml $(RUNS)/aretank58 || exit 1; done
	tclsh doc/corners.tcl doc/datasheet.md model $(RUNS)/aretank model model_band model_zesd_err model_s11_err model_zpeak_code_err model_s21 model_rp model_notank model_clamps_c
	tclsh doc/corners.tcl doc/datasheet.md stability $(RUNS)/aretank stability_k stability_delta stability_mu
	tclsh doc/corners.tcl doc/datasheet.md hbm $(RUNS)/aretank hbm hbm_oxide_ps hbm_oxide_ns hbm_oxide_nd hbm_oxide_pd hbm_oxide_vddvss hbm_cal_ipeak hbm_cal_rise
	tclsh doc/corners.tcl doc/datasheet.md power $(RUNS)/aretank power clamp_ramp function_tt function
	tclsh doc/corners.tcl doc/datasheet.md hbm2k $(RUNS)/aretank_own hbm2k_oxide_ps hbm2k_oxide_ns hbm2k_oxide_nd hbm2k_oxide_pd hbm2k_oxide_vddvss hbm2k_gate_ps hbm2k_pad_ps hbm2k_mim_cb hbm2k_mim_max
	tclsh doc/corners.tcl doc/datasheet.md cdm $(RUNS)/aretank_own cdm_oxide_p250 cdm_oxide_m250 cdm_oxide_p500 cdm_oxide_m500 cdm_cal_ipeak cdm_cal_rise
	tclsh doc/corners.tcl doc/datasheet.md cdmmim $(RUNS)/aretank_own cdm_mim_cb_p250 cdm_mim_cb_m250 cdm_mim_cb_p500 cdm_mim_cb_m500 cdm_mim_bank_p250 cdm_mim_bank_m250 cdm_mim_bank_p500 cdm_mim_bank_m500
	tclsh doc/corners.tcl doc/datasheet.md cdmrev $(RUNS)/aretank_own cdm_irev_p250 cdm_irev_m250 cdm_irev_p500 cdm_irev_m500
	tclsh doc/corners.tcl doc/datasheet.md cdm250 $(RUNS)/aretank_own cdm_pad_p250 cdm_pad_m250 cdm_vdd_p250 cdm_vdd_m250 cdm_gate_p250 cdm_gate_m250 cdm_clamp_p250 cdm_clamp_m250
	tclsh doc/corners.tcl doc/datasheet.md cdm500 $(RUNS)/aretank_own cdm_pad_p500 cdm_pad_m500 cdm_vdd_p500 cdm_vdd_m500 cdm_gate_p500 cdm_gate_m500 cdm_clamp_p500 cdm_clamp_m500
	tclsh doc/corners.tcl doc/datasheet.md rf58 $(RUNS)/aretank58 s21 nf s11 zesd penalty stability_k prod_zesd zesd_w01 zpeak_code
	tclsh doc/corners.tcl doc/datasheet.md esd58 $(RUNS)/aretank58 hbm_oxide_ps hbm_oxide_ns hbm_oxide_nd hbm_oxide_pd hbm_oxide_vddvss cdm_oxide_p250 cdm_oxide_m250 cdm_oxide_p500 cdm_oxide_m500 cdm_mim_cb_p500 cdm_mim_cb_m500
	tclsh doc/corners.tcl doc/datasheet.md model58 $(RUNS)/aretank58 model model_band model_zesd_err model_s21 model_rp

# The datasheet's curves (not in CI): the curves bench at the five corners and
# the hbm, hbm_2k and cdm_m500 benches at tt, each on the extracted core into
# its own folder under build/plots, then doc/plots.py draws doc/*.png
# (doc/plots.md; the 2 kV PS zap and the -500 V CDM discharge among them) with
# matplotlib from a venv under build/ that this target makes itself (the
# Debian python3, since python3 on PATH may be a shim that needs HOME). Then
# the variant's: aretank58's curves bench at the five corners (5.8 GHz) into
# build/plots/curves58, and doc/plots.py --product aretank58 draws
# doc/s_params58.png and doc/zesd_codes58.png.
# HBM_WAVE names another PS waveform (time, pad, X, gate) in place of the
# hbm bench's own.
PLOT_PYTHON ?= /usr/bin/python3
PLOTENV := build/plotenv
PLOTRUNS := build/plots
HBM_WAVE ?= $(PLOTRUNS)/hbm/spec/hbm/tt/hbm_ps_wave.txt
$(PLOTENV)/bin/python:
	$(PLOT_PYTHON) -m venv $(PLOTENV)
	$(PLOTENV)/bin/pip install --no-cache-dir --disable-pip-version-check matplotlib
plots: netlist layout extract $(PLOTENV)/bin/python
	signoff sim signoff/aretank.toml curves --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --samples 0 -j 1 --out $(PLOTRUNS)/curves
	signoff sim signoff/aretank.toml hbm --corner tt --samples 0 -j 1 --out $(PLOTRUNS)/hbm
	signoff sim signoff/aretank_own.toml hbm_2k --corner tt --samples 0 -j 1 --out $(PLOTRUNS)/hbm_2k
	signoff sim signoff/aretank_own.toml cdm_m500 --corner tt --samples 0 -j 1 --out $(PLOTRUNS)/cdm_m500
	MPLCONFIGDIR=$(PLOTENV)/mpl $(PLOTENV)/bin/python doc/plots.py --curves $(PLOTRUNS)/curves/spec/curves --hbm-wave $(HBM_WAVE) \
	  --hbm2k-wave $(PLOTRUNS)/hbm_2k/spec/hbm_2k/tt/hbm_ps_wave.txt --cdm-wave $(PLOTRUNS)/cdm_m500/spec/cdm_m500/tt/cdm_wave.txt --out doc
	signoff sim signoff/aretank58.toml curves --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --samples 0 -j 1 --out $(PLOTRUNS)/curves58
	MPLCONFIGDIR=$(PLOTENV)/mpl $(PLOTENV)/bin/python doc/plots.py --curves $(PLOTRUNS)/curves58/spec/curves --product aretank58 --out doc

# Recorded run (not in CI): input 1 dB compression and IIP3 at 5.5 GHz at the
# trimmed code, at tt and ss_hot on the extracted core (benches/linearity.tcl,
# doc/runs/linearity.md), about 7 minutes a corner; then each corner's table
# and figures from its run folder.
linearity: netlist layout extract
	@mkdir -p build/runs
	set -o pipefail; signoff sim signoff/aretank.toml linearity --corner tt,ss_hot --samples 0 -j 1 --out build/runs/linearity 2>&1 | tee build/runs/linearity.log
	@for c in tt ss_hot; do echo "---- linearity at $$c"; \
	  grep -E '^(two|one) |^[a-z0-9_]+ = ' build/runs/linearity/spec/linearity/$$c/command.log || exit 1; done

# The datasheet's plot of the model (not in CI): the model bench at tt into
# build/runs/model, and doc/model_plot.py draws doc/model_sweep.png from its
# code x frequency tables (matplotlib from the venv of `make plots`).
model-record: netlist layout extract model $(PLOTENV)/bin/python
	signoff sim signoff/aretank.toml model --corner tt --samples 0 -j 1 --out build/runs/model
	MPLCONFIGDIR=$(PLOTENV)/mpl $(PLOTENV)/bin/python doc/model_plot.py build/runs/model/spec/model/tt doc/model_sweep.png tt

# The model's parameter cards (not in CI, not in make test): the model bench at
# each corner (its block runs of the extracted cells, its rows held against the
# transistors) into build/runs/model-card, then each corner's .model card
# copied to build/model/aretank_CORNER.card beside build/model/aretank.osdi, for
# a receive chain's own ngspice deck. A corner whose model run fails gives no card.
CARD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CARD_RUNS := build/runs/model-card
model-card: netlist layout extract model
	signoff sim signoff/aretank.toml model --corner $(CARD_CORNERS) --samples 0 -j 2 --out $(CARD_RUNS)
	@for c in $(subst $(comma), ,$(CARD_CORNERS)); do f=$(CARD_RUNS)/spec/model/$$c/params.inc; \
	  test -s $$f || { echo "model-card: the model bench wrote no card at $$c ($$f)"; exit 1; }; \
	  cp $$f build/model/aretank_$$c.card && echo "model-card: build/model/aretank_$$c.card"; done
