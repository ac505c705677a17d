# bitchirp build, tests and sign-off

PYTHON ?= python3
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS = vco_core buffer bias peakdet comparator
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: all install netlists rtl test signoff check main spectrum-png seq-bench units pending clean

all: netlists rtl layout model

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

# The whole check that CI runs. The benches append their simulators' CPU
# time to build/cpu_seconds.txt, which .ci/run reports against the CPU table.
check: install
	rm -rf build
	$(MAKE) all
	$(MAKE) test
	$(MAKE) signoff
	@echo "== signoff/pending"
	@cat signoff/pending

signoff: all
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

main: all
	signoff sim signoff/bitchirp.toml main --corner tt
	$(PYTHON) -m benches.plot_spectrum build/signoff/bitchirp.sim.main/spec/main/tt build/main_spectrum.png

# the datasheet's copy of the spectrum
spectrum-png: main
	cp build/main_spectrum.png doc/main_spectrum.png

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

# Detector and comparator over 40 mismatch samples at slow_hot. Not part of check.
.PHONY: detector-mismatch
detector-mismatch: netlists
	$(PYTHON) -m benches.detector_run

# ---------------------------------------------------------------------------
# Crossed corners: each block's shortest bench at the crossings of the
# specification's ranges that the locked corners do not visit. Not part of
# check. The crossings run one after another and signoff sim runs one bench
# at a time, because the band search and start-up benches already run their
# decks side by side.

CROSSED_CONFIG = targets/crossed.toml
CROSSED_CORNERS = slow_cold_high_vdd fast_hot_low_vdd fast_hot_wcs slow_cold_bcs slow_hot_bcs
CROSSED_BENCHES = tuning margin startup main
CROSSED_UNITS = peakdet_unit comparator_unit
TIMED = /usr/bin/time -f '%e %U %S'

.PHONY: crossed

crossed: all
	rm -rf build/crossed
	@mkdir -p build/crossed
	git describe --always --dirty > build/crossed/commit.txt
	$(MAKE) -j1 --no-print-directory $(CROSSED_CORNERS:%=build/crossed/%/done)
	$(PYTHON) -m benches.crossed_report build/crossed doc/crossed_corners.rst

# A missed row makes signoff exit 1, and a crashed deck stops ngspice. Both are
# kept going, so that the report can list every miss with its error.
build/crossed/%/done: CROSSED_SIM = signoff sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) --corner $* --samples 0 -j 1 --out $(@D)/signoff
build/crossed/%/done:
	@mkdir -p $(@D)/units
	@echo '$(CROSSED_SIM)' > $(@D)/command.txt
	-$(TIMED) -o $(@D)/signoff.time $(CROSSED_SIM) > $(@D)/signoff.txt 2>&1
	@printf '%s\n' 'set num_threads=1' $(foreach osdi,psp103 psp103_nqs r3_cmc mosvar,'osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$(osdi).osdi') > $(@D)/units/.spiceinit
	@echo '.include $(CURDIR)/$(@D)/signoff/spec/tuning/$*/header.spice' > $(@D)/units/corner.inc
	-cd $(@D)/units && for deck in $(CROSSED_UNITS); do \
	  $(TIMED) -o $$deck.time ngspice -b $(CURDIR)/tests/cases/$$deck.sp > $$deck.log 2>&1 & \
	done; wait
	@touch $@

# ---------------------------------------------------------------------------
# Drawn VCO core: the GDS from its layout script, and a picture for the
# datasheet. The GDS stays in build/, the picture is committed.

KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-png

layout: build/gds/vco_core.gds build/extracted/vco_core_merged.spice

build/gds/vco_core.gds: layout/vco_core.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/vco_core.py
	@test -s $@

# Magic's netlist has a transistor for every finger. The benches simulate it
# with each device's fingers merged into one instance of ng fingers, the form
# the kit's model needs because it divides the fringe capacitance by ng.
build/extracted/vco_core_merged.spice: build/gds/vco_core.gds build/xschem/vco_core.spice layout/merge_fingers.py
	signoff extract -D merged= signoff/vco_core.toml vco_core
	$(PYTHON) -m layout.merge_fingers build/extracted/vco_core.spice $@

layout-png: build/gds/vco_core.gds
	GDS=$< PNG=doc/vco_core_layout.png WIDTH=900 HEIGHT=640 \
	  SOURCE='layout/gds_png.py in KLayout (make layout-png), from layout/vco_core.py' $(KLAYOUT) -r layout/gds_png.py
	@test -s doc/vco_core_layout.png

# ---------------------------------------------------------------------------
# The leakage model against longer transients of its widest samples at both
# slow corners. Not part of check. A missed row still lets the comparison run.

LEAKAGE_COMMAND = signoff sim signoff/bitchirp.toml leakage --corner slow_cold,slow_hot -j 4 --out build/leakage_check

.PHONY: leakage-check

leakage-check: all
	-$(LEAKAGE_COMMAND) > build/leakage_check.log 2>&1
	$(PYTHON) -m benches.leakage_check build/leakage_check doc/leakage_check.rst --command '$(LEAKAGE_COMMAND)'

# ---------------------------------------------------------------------------
# The transformer's even-mode Q at 15 instead of 22.5, beside the macro as
# designed, at slow_hot. Not part of check. The patch goes into one of two
# copies of the working tree, so the product keeps its winding Q. A missed
# row or a crashed bench still lets the record be written.

EVEN_MODE_Q = build/even_mode_q
EVEN_MODE_Q_SIM = signoff sim signoff/bitchirp.toml main phasenoise margin --corner slow_hot --samples 0 -j 1 --out ../signoff
EVEN_MODE_Q_BUILT = build/xschem build/rtl build/gds build/extracted build/model

.PHONY: even-mode-q

even-mode-q: all
	rm -rf $(EVEN_MODE_Q)
	@mkdir -p $(EVEN_MODE_Q)
	git describe --always --dirty > $(EVEN_MODE_Q)/commit.txt
	for variant in default raised; do \
	  mkdir -p $(EVEN_MODE_Q)/$$variant/project/build && \
	  rsync -a --exclude /.git --exclude /build --exclude __pycache__ --exclude .pytest_cache ./ $(EVEN_MODE_Q)/$$variant/project/ && \
	  rsync -a $(EVEN_MODE_Q_BUILT) $(EVEN_MODE_Q)/$$variant/project/build/ || exit 1; \
	done
	patch -p1 --fuzz=0 --no-backup-if-mismatch -d $(EVEN_MODE_Q)/raised/project < targets/even_mode_q.patch
	$(MAKE) -j2 --no-print-directory $(EVEN_MODE_Q)/default/done $(EVEN_MODE_Q)/raised/done
	$(PYTHON) -m benches.even_mode_q_report $(EVEN_MODE_Q) doc/even_mode_q.rst

# The copied build keeps its times, so make in the copy remakes only what is stale.
$(EVEN_MODE_Q)/%/done:
	$(MAKE) -C $(@D)/project --no-print-directory all
	@echo 'cd $(@D)/project && $(EVEN_MODE_Q_SIM)' > $(@D)/command.txt
	-cd $(@D)/project && $(TIMED) -o ../signoff.time $(EVEN_MODE_Q_SIM) > ../signoff.txt 2>&1
	@touch $@

# ---------------------------------------------------------------------------
# The model and its chirp, the sequencer's flow and the datasheet's figures

include model/model.mk
include flow/flow.mk
include doc/datasheet.mk

# ---------------------------------------------------------------------------
# Pushing from the VDD and IREF pins at 1 MHz at the locked corners, with the
# pin noise that keeps the phase-noise total 2 dB inside its row. Not part of
# check. The allowance needs the phasenoise bench's total at each corner, so
# both benches run here. A missed row or a crashed bench still lets the record
# be written.

PIN_PUSHING = build/pin_pushing
PIN_PUSHING_SIM = signoff sim targets/pin_pushing.toml phasenoise pin_pushing --corner tt,slow_cold,slow_hot,fast_hot -j 1 --out $(PIN_PUSHING)/signoff

.PHONY: pin-pushing

pin-pushing: all
	rm -rf $(PIN_PUSHING)
	@mkdir -p $(PIN_PUSHING)
	git describe --always --dirty > $(PIN_PUSHING)/commit.txt
	@echo '$(PIN_PUSHING_SIM)' > $(PIN_PUSHING)/command.txt
	-$(TIMED) -o $(PIN_PUSHING)/signoff.time $(PIN_PUSHING_SIM) > $(PIN_PUSHING)/signoff.txt 2>&1
	$(PYTHON) -m benches.pin_pushing_report $(PIN_PUSHING) doc/pin_pushing.rst
