# kohdelay build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := kd_ota kd_cmfb kd_bias kd_sf_in kd_sf_out
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/kohdelay.toml
CORNERS := tt ss_cold ff_hot

# OpenBLAS picks its kernels by the host's CPU, and the last bits that this moves change
# what the synthesis's fed sizing finds (its tests fail with the AVX-512 kernels). One
# kernel gives every host the same sizing.
export OPENBLAS_CORETYPE := Haswell

.PHONY: all netlists model fit sections trim trim-reach blocks noise-breakdown bias-mismatch crossings kick-nodes check test signoff clean

all: netlists model

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, and parallel starts need undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the behavioural model, which ngspice loads with pre_osdi
model: build/model/kohdelay.osdi

build/model/kohdelay.osdi: model/kohdelay.va
	@mkdir -p build/model
	openvaf $< -o $@

fit:
	$(PYTHON) -m kohdelay.synth --bound 2.5e8

# The committed sections: the summing-node form on the fit with wr/Q at most 2.5e8 rad/s,
# sized under the MIM rule on the third-cut unit
sections:
	$(PYTHON) -m kohdelay.sections --bound 2.5e8

# trim search at every corner, then the table that every deck includes
trim: netlists
	@codes=""; for corner in $(CORNERS); do \
		code=$$(signoff sim $(CONFIG) trim --corner $$corner --out build/trim/$$corner \
			| sed -n 's/^trim [a-z_]*: code=\([0-9]*\),.*/\1/p'); \
		[ -n "$$code" ] || { echo "trim search failed at $$corner"; exit 1; }; \
		codes="$$codes $$corner=$$code"; \
	done; $(PYTHON) -m kohdelay.trim write $$codes

# the trim search at both ends of the supply and of the temperature, on tt and on the
# transistors and passives of ss_cold and ff_hot, six at a time, outside CI
trim-reach: netlists
	@rm -rf build/trim_reach
	signoff sim $(CONFIG) trim_reach --corner tt,ss_cold,ff_hot \
		--at temp=-40,85 --at vdd=1.62,1.98 -j 6 --out build/trim_reach \
		> build/trim_reach.log 2>&1; status=$$?; \
	grep '^trim_reach ' build/trim_reach.log || { cat build/trim_reach.log; exit 1; }; exit $$status

# block benches, each at every corner, logs in build/blocks
# On --schematic, kd_allpass1 is its LVS netlist, which has no estimated wire loads.
BLOCK_BENCHES := ota cmfb_loop bias sf_in sf_out section section_alone
blocks: netlists
	@mkdir -p build/blocks
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
		signoff sim $(CONFIG) $$bench --corner $$corner --schematic --out build/blocks/$$bench.$$corner \
			> build/blocks/$$bench.$$corner.log 2>&1 || exit 1; \
		head -n 1 build/blocks/$$bench.$$corner.log; \
	done; done

# noise of every block and section node, referred to the input, at tt and ff_hot
noise-breakdown: netlists
	@mkdir -p build/noise
	@for corner in tt ff_hot; do \
		signoff sim $(CONFIG) noise_breakdown --corner $$corner --out build/noise/$$corner \
			> build/noise/$$corner.log 2>&1 || { cat build/noise/$$corner.log; exit 1; }; \
		echo "$$corner:"; grep -E '^[a-z0-9_]+ +[0-9.]+ nV/rtHz' \
			build/noise/$$corner/spec/noise_breakdown/$$corner/post.log \
			|| { echo "no breakdown at $$corner"; exit 1; }; \
	done

# 100 ss_cold samples with mismatch in kd_bias alone, outside CI
bias-mismatch: netlists
	@rm -rf build/bias_mismatch
	signoff sim benches/bias_mismatch.toml mismatch --corner ss_cold --samples 100 \
		--out build/bias_mismatch > build/bias_mismatch.log 2>&1 \
		|| { cat build/bias_mismatch.log; exit 1; }
	@grep -E '^(mismatch|row)' build/bias_mismatch.log

# each block's shortest bench where the ranges cross, outside CI, logs in build/crossings
CROSSINGS := ss_hot ff_hot_low ss_passives_low ff_passives_high
crossings: netlists
	@mkdir -p build/crossings
	@for bench in ota cmfb_loop bias sf_in sf_out section trim; do for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
			> build/crossings/$$bench.$$corner.log 2>&1; \
		echo "$$bench $$corner (exit $$?): $$(head -n 1 build/crossings/$$bench.$$corner.log)"; \
	done; done

# one CMFB node kicked at a time at tt, three such runs side by side, outside CI
KICK_CORNER ?= tt
kick-nodes: netlists
	@mkdir -p build/kick_nodes
	signoff sim $(CONFIG) kick_nodes --corner $(KICK_CORNER) --out build/kick_nodes/$(KICK_CORNER) \
		> build/kick_nodes/$(KICK_CORNER).log 2>&1; status=$$?; \
	grep -h '^kick into' build/kick_nodes/$(KICK_CORNER)/spec/kick_nodes/$(KICK_CORNER)/command.log \
		|| { cat build/kick_nodes/$(KICK_CORNER).log; exit 1; }; \
	head -n 1 build/kick_nodes/$(KICK_CORNER).log; exit $$status

test:
	$(PYTHON) -m pytest -q tests

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: $(SIGNOFF_CONFIGS:signoff/%.toml=signoff-%)

signoff-%: netlists model
	signoff run signoff/$*.toml

# pytest and the sign-off runs side by side, each one's output printed whole when it ends
check:
	@$(MAKE) --no-print-directory --output-sync=target -j$(words test $(SIGNOFF_CONFIGS)) test signoff

clean:
	rm -rf build

# layout

.PHONY: layout layout-plot extract

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# LVS netlists: the leaf cells without their estimated wire loads (kd_lvs set), then the
# section with its own (the cw lines) dropped, after the two leaf cells that it uses
build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set ::kd_lvs 1' \
		-o build/lvs -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/lvs/kd_allpass1.spice: spice/kd_allpass1.spice build/lvs/kd_ota.spice build/lvs/kd_cmfb.spice
	{ echo '* kd_allpass1 for LVS: no estimated wire loads'; \
	  cat build/lvs/kd_ota.spice build/lvs/kd_cmfb.spice; \
	  sed '/^[cC][wW]/d' spice/kd_allpass1.spice; } > $@
	@! grep -q '^[cC]' $@ || { echo "a capacitor is left in $@"; rm -f $@; exit 1; }

layout: build/lvs/kd_allpass1.spice
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kd_allpass1.tcl > build/layout/magic.log 2>&1 \
		|| { tail -n 20 build/layout/magic.log; exit 1; }
	@test -s build/layout/kd_allpass1.gds || { echo "no build/layout/kd_allpass1.gds"; exit 1; }

# Every kohdelay run simulates signoff's own extraction of the section with its parallel
# fingers merged, which runs an ac of the chain in 22 s against 150 s.
extract: layout
	@mkdir -p build/extracted
	signoff extract signoff/kd_allpass1.toml kd_allpass1 > build/extracted/extract.log 2>&1 \
		|| { tail -n 20 build/extracted/extract.log; exit 1; }
	$(PYTHON) -m kohdelay.merge build/extracted/kd_allpass1.spice build/extracted/kd_allpass1.merged.spice

layout-plot: layout
	$(PYTHON) layout/kd_plot.py build/layout/kd_allpass1.gds doc/kd_allpass1_layout.png --width 1200

# The present drawing script cannot draw the third-cut kd_ota, so make signoff builds no
# layout; kd_allpass1's drawn checks stand in signoff/pending until the section is redrawn.

# datasheet plots, outside CI

.PHONY: plots

PLOT_SAMPLES ?= 100
PLOT_JOBS ?= 2
PLOT_RUNS := $(foreach b,ac noise_density,$(CORNERS:%=$(b).%)) mismatch.ss_cold

# Benches ac and noise_density at every corner and PLOT_SAMPLES mismatch samples at ss_cold,
# each run in build/plots/BENCH.CORNER with its log beside it, then the three PNGs in doc.
# signoff sim exits 1 on a missed row too, so a run counts as done when its summary line
# holds figures. 100 samples at PLOT_JOBS=2 take about 35 minutes; PLOT_SAMPLES=4 for a look.
plots: netlists
	@mkdir -p build/plots
	@for run in $(PLOT_RUNS); do \
		bench=$${run%%.*}; corner=$${run#*.}; samples=; \
		[ $$bench = mismatch ] && samples="--samples $(PLOT_SAMPLES)"; \
		signoff sim $(CONFIG) $$bench --corner $$corner $$samples -j $(PLOT_JOBS) \
			--out build/plots/$$run > build/plots/$$run.log 2>&1; status=$$?; \
		line=$$(head -n 1 build/plots/$$run.log); echo "$$line (exit $$status)"; \
		{ echo "$$line" | grep -Eq '^[a-z_]+ [a-z_]+( mismatch)?: [a-z0-9_]+=[-0-9]' \
			&& ! echo "$$line" | grep -q '=none'; } || { cat build/plots/$$run.log; exit 1; }; \
	done
	$(PYTHON) -m kohdelay.figures delay doc/delay_corners.png $(foreach c,$(CORNERS),build/plots/ac.$(c)/spec/ac/$(c))
	$(PYTHON) -m kohdelay.figures noise doc/noise_density.png \
		$(foreach c,$(CORNERS),build/plots/noise_density.$(c)/spec/noise_density/$(c))
	$(PYTHON) -m kohdelay.figures histogram doc/mismatch_histogram.png \
		build/plots/mismatch.ss_cold/spec/mismatch

# Verilog-A model studies, outside CI

.PHONY: model-spectra model-array

STUDIES := build/studies
STUDY_SAMPLES ?= 30
STUDY_CHANNELS ?= 64
STUDY_SEED ?= 1

# The model bench at every corner, each run in build/studies/model/CORNER, then HD3 and IM3
# against swing from long transients of the model chain. signoff sim exits 1 on a missed
# row too, so a run counts as done when its summary line holds figures.
model-spectra: model netlists
	@mkdir -p $(STUDIES)/model
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner -j 1 --out $(STUDIES)/model/$$corner \
			> $(STUDIES)/model/$$corner.log 2>&1; status=$$?; \
		line=$$(head -n 1 $(STUDIES)/model/$$corner.log); echo "$$line (exit $$status)"; \
		{ echo "$$line" | grep -Eq "^model $$corner: [a-z0-9_]+=[-0-9]" \
			&& ! echo "$$line" | grep -q '=none'; } || { cat $(STUDIES)/model/$$corner.log; exit 1; }; \
	done
	$(PYTHON) -m kohdelay.studies spectra $(STUDIES)/model --out $(STUDIES)/spectra

# The model bench and STUDY_SAMPLES unit samples at ss_cold, then STUDY_CHANNELS model chains
# with drawn units and MIM devices, and the histogram in doc. 30 samples take about 2 minutes.
model-array: model netlists
	@mkdir -p $(STUDIES)/model
	@signoff sim $(CONFIG) model --corner ss_cold -j 1 --out $(STUDIES)/model/ss_cold \
		> $(STUDIES)/model/ss_cold.log 2>&1; status=$$?; \
	line=$$(head -n 1 $(STUDIES)/model/ss_cold.log); echo "$$line (exit $$status)"; \
	{ echo "$$line" | grep -Eq '^model ss_cold: [a-z0-9_]+=[-0-9]' \
		&& ! echo "$$line" | grep -q '=none'; } || { cat $(STUDIES)/model/ss_cold.log; exit 1; }
	@signoff sim $(CONFIG) model_unit --corner ss_cold --samples $(STUDY_SAMPLES) -j 2 \
		--out $(STUDIES)/unit_ss_cold > $(STUDIES)/unit_ss_cold.log 2>&1; status=$$?; \
	line=$$(head -n 1 $(STUDIES)/unit_ss_cold.log); echo "$$line (exit $$status)"; \
	{ echo "$$line" | grep -Eq '^model_unit ss_cold mismatch: gm_us=[-0-9]' \
		&& ! echo "$$line" | grep -q '=none'; } || { cat $(STUDIES)/unit_ss_cold.log; exit 1; }
	$(PYTHON) -m kohdelay.studies array $(STUDIES)/model/ss_cold/spec/model/ss_cold/model_parameters.toml \
		$(STUDIES)/unit_ss_cold --channels $(STUDY_CHANNELS) --seed $(STUDY_SEED) \
		--out $(STUDIES)/array --plot doc/array_delay_histogram.png
