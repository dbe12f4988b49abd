# The real-number model's long records (not CI; minutes each). Each prints
# its figures (from the model) and writes a small PNG under docs/:
#   make model-params  the model bench at tt (signoff sim ... model --corner
#                      tt --out build/model/sim_tt): the parameters that the
#                      records read (rx_model_params.svh of that run)
#   make model-eye     PRBS31 at 10 Gb/s, 0/50 uA, 200000 bits: eye and bit
#                      errors at the best phase; docs/model_eye.png
#   make model-sweep   eye height against peak-to-peak photocurrent, 20000
#                      bits a point; docs/model_sweep.png
#   make model-cal     cal_fsm with the model over 500 fixed-seed offsets:
#                      residual and cycles to DONE; docs/model_cal.png
MODEL_PARAMS := build/model/sim_tt/spec/model/tt/rx_model_params.svh

.PHONY: model-params model-eye model-sweep model-cal
model-params: $(MODEL_PARAMS)

$(MODEL_PARAMS): rtl/rx_model.sv scripts/model_bench.py scripts/model_fit.py $(wildcard benches/model/*)
	$(MAKE) netlists layout merged
	signoff sim signoff/cutoffset_tia.toml model --corner tt --out build/model/sim_tt
	@test -s $@ || { echo "no $@ from the model bench"; exit 1; }

model-eye: deps $(MODEL_PARAMS)
	$(PYTHON) scripts/model_records.py eye --params $(MODEL_PARAMS)

model-sweep: deps $(MODEL_PARAMS)
	$(PYTHON) scripts/model_records.py sweep --params $(MODEL_PARAMS)

model-cal: deps $(MODEL_PARAMS)
	$(PYTHON) scripts/model_records.py cal --params $(MODEL_PARAMS)
