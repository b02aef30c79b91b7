# kohdelay build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := kd_ota kd_cmfb kd_bias kd_sf_in kd_sf_out
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/kohdelay.toml
CORNERS := tt ss_cold ff_hot

.PHONY: all netlists fit trim check test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, and parallel starts need undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

fit:
	$(PYTHON) -m kohdelay.synth

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
