# Co-simulated calibration (benches/cal.sp): rtl/cal_fsm.sv under the bench's
# top benches/cosim/cal_cosim.sv, compiled by Icarus into the .vvp that the
# deck's d_cosim model loads ($ROOT/build/cosim/cal_cosim.vvp, through
# ngspice's ivlng). Any message of iverilog fails the build.
#   make cosim       build/cosim/cal_cosim.vvp (CI builds it with the netlists)
#   make cal-plot    the cal bench at tt on six mismatch samples (tia_core
#                    and the ESD sections extracted), as for
#                    docs/cal_trace_tt.png, then that plot from sample 1
IVERILOG ?= iverilog
COSIM_SRC := rtl/cal_fsm.sv benches/cosim/cal_cosim.sv

.PHONY: cosim cal-plot
cosim: build/cosim/cal_cosim.vvp

build/cosim/cal_cosim.vvp: $(COSIM_SRC) mk/cosim.mk
	@mkdir -p build/cosim
	@rm -f $@
	$(IVERILOG) -g2012 -Wall -s cal_cosim -o $@ $(COSIM_SRC) > build/cosim/iverilog.log 2>&1 || { cat build/cosim/iverilog.log; rm -f $@; exit 1; }
	@if [ -s build/cosim/iverilog.log ]; then cat build/cosim/iverilog.log; rm -f $@; exit 1; fi

CAL_JOBS ?= 4
cal-plot: deps netlists layout merged cosim
	signoff sim signoff/cutoffset_tia.toml cal --corner tt --samples 6 -j $(CAL_JOBS) --out build/cal_tt
	$(PYTHON) scripts/cal_trace_plot.py build/cal_tt/spec/cal/tt_sample_1/cal.dat docs/cal_trace_tt.png \
	  --run "cal bench, tt, mismatch sample 1 of signoff sim --samples 6; tia_core, esd_sec1 and esd_sec2 extracted, the other cells from their schematics"
