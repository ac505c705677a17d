# Verilog-A model of the VCO and the chirp run through it

MODEL_RUN = build/signoff/bitchirp.sim.model/spec/model/tt
CHIRP_FIGURE = doc/chirp.png
CHIRP_PAGE = doc/chirp.rst

.PHONY: model chirp

model: build/model/bitchirp.osdi

build/model/bitchirp.osdi: model/bitchirp.va
	@command -v openvaf > /dev/null || { echo "openvaf is not installed" >&2; exit 1; }
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@

# PARAMETERS=FILE runs the chirp on a parameters file of your own and skips
# the model bench.
chirp: CHIRP_PARAMETERS = $(or $(PARAMETERS),$(MODEL_RUN)/model_parameters.txt)
chirp: model
ifeq ($(PARAMETERS),)
	signoff sim signoff/bitchirp.toml model --corner tt
endif
	@code=$$(sed -n 's/^ *band_code *= *\([0-7]\) *$$/\1/p' $(CHIRP_PARAMETERS)); \
	test -n "$$code" || { echo "no band_code in $(CHIRP_PARAMETERS)" >&2; exit 1; }; \
	echo "$(PYTHON) -m benches.chirp $(CHIRP_PARAMETERS) $$code $(CHIRP_FIGURE) $(CHIRP_PAGE)"; \
	$(PYTHON) -m benches.chirp $(CHIRP_PARAMETERS) $$code $(CHIRP_FIGURE) $(CHIRP_PAGE)
