# bitchirp build, tests and sign-off

PYTHON ?= python3
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS = vco_core buffer bias peakdet comparator
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: all install netlists rtl test signoff check main seq-bench units pending clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem wants its user folder even when HOME is empty
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

rtl: build/rtl/selftest_seq.vvp

build/rtl/selftest_seq.vvp: rtl/selftest_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s selftest_seq -o $@ $<

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The whole check that CI runs. Bench CPU times are appended by the benches.
check: install
	rm -rf build
	$(MAKE) all
	$(MAKE) test
	$(MAKE) signoff
	@echo "== signoff/pending"
	@cat signoff/pending
	@echo "== simulator CPU seconds by bench"
	@$(PYTHON) -m benches.cpu_report build/cpu_seconds.txt

signoff: all
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

main: all
	signoff sim signoff/bitchirp.toml main --corner tt
	$(PYTHON) -m benches.plot_spectrum build/signoff/bitchirp.sim.main/spec/main/tt build/main_spectrum.png

seq-bench: rtl
	$(PYTHON) -m benches.seq_bench

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Block unit benches of the detector and comparator at the typical corner
units: netlists
	@mkdir -p build/units/tt
	@printf '%s\n' 'set num_threads=1' $(foreach osdi,psp103 psp103_nqs r3_cmc mosvar,'osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$(osdi).osdi') > build/units/tt/.spiceinit
	@printf '%s\n' '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt' '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ' '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ' '.param vdd=1.2' '.temp 27' > build/units/tt/corner.inc
	cd build/units/tt && ngspice -b $(CURDIR)/tests/cases/peakdet_unit.sp | grep -E '^failures'
	cd build/units/tt && ngspice -b $(CURDIR)/tests/cases/comparator_unit.sp | grep -E '^failures'
