# Datasheet figures: start-up, phase noise and self-test at the typical corner,
# the band codes through the model at the four corners and the model's chirp,
# from the benches' records on the extracted core. About 20 CPU minutes by the
# CI run's figures for the same benches, most of it the self-test and the
# model at four corners. The output spectrum,
# the drawn core and the routed sequencer have targets of their own
# (spectrum-png, layout-png, flow-png).

.PHONY: datasheet-plots

MODEL_CORNERS = tt,slow_cold,slow_hot,fast_hot
MODEL_RUNS = build/signoff/bitchirp.sim.model/spec/model

# The benches run one signoff sim each, because signoff runs at least two
# benches side by side and startup and selftest already run their decks in
# parallel.
define datasheet_plot
	signoff sim signoff/bitchirp.toml $(1) --corner tt
	$(PYTHON) -m benches.datasheet_plots $(2) build/signoff/bitchirp.sim.$(1)/spec/$(1)/tt doc/$(3) \
	  --run 'signoff sim signoff/bitchirp.toml $(1) --corner tt'
endef

datasheet-plots: all
	$(call datasheet_plot,startup,startup,startup.png)
	$(call datasheet_plot,phasenoise,phase-noise,phase_noise.png)
	$(call datasheet_plot,selftest,selftest,selftest.png)
	signoff sim signoff/bitchirp.toml model --corner $(MODEL_CORNERS)
	$(PYTHON) -m benches.datasheet_plots tuning $(MODEL_RUNS) doc/tuning.png \
	  --run 'signoff sim signoff/bitchirp.toml model --corner $(MODEL_CORNERS)'
	$(MAKE) --no-print-directory chirp PARAMETERS=$(MODEL_RUNS)/tt/model_parameters.txt
