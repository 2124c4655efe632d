# leidelaylock build and test

CELLS := rx nand_step fine_line outbuf edge_shaper saff saff_isolated tspc_div2 meas_ctrl
NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := rtl/dll_ctrl.sv rtl/dll_ctrl_cosim.sv
CONFIG := signoff/leidelaylock.toml

# signoff starts every bench at once, and the core gate in benches/cores.py decides which
# ngspice run takes a free core
BENCH_JOBS := 32
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/cells/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists lint logic logic-bench reset-test fine-cal-case pytest sim signoff wire2 rate sweep coldstart crossings flow port-timing plots test clean
all: netlists lint

netlists: $(NETLISTS)

# Netlist one leaf cell
build/cells/%.spice: cells/%.sch cells/nfet.sym cells/pfet.sym cells/wirecap.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && $(XSCHEM) -o $(CURDIR)/build/cells -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1)

# Lint the controller
lint:
	verilator --lint-only -Wall --top-module dll_ctrl_cosim $(RTL)

# Run the controller's Icarus benches
logic:
	@mkdir -p build/tb
	iverilog -g2012 -Wall -o build/tb/dll_ctrl_tb.vvp -s dll_ctrl_tb tb/dll_ctrl_tb.sv rtl/dll_ctrl.sv
	vvp -n build/tb/dll_ctrl_tb.vvp
	$(MAKE) -s reset-test

# Controller bench around the model, then the reset test
# tests/cases/model_tt.params and model_ff.params are synthetic sets near the tt and ff
# figures, the ff set read only for the search residual cases. A corner file from the
# corner script runs the same way through +params. The bench exits 0 with its failures
# counted, so the last line it prints is checked to catch a run that stopped early.
logic-bench:
	@mkdir -p build/tb
	iverilog -g2012 -Wall -I benches -s dll_bench -o build/tb/dll_bench.vvp \
	  model/pad_clock.sv model/model_params.sv model/rx_model.sv model/coarse_element_model.sv \
	  model/coarse_line_model.sv model/fine_line_model.sv model/outbuf_model.sv \
	  model/replica_model.sv model/shaper_model.sv model/bbpd_model.sv model/meas_ctrl_model.sv \
	  model/measure_array_model.sv model/div8_model.sv \
	  model/stop_sync_model.sv model/dll_model.sv rtl/dll_ctrl.sv tb/dll_bench.sv
	@echo "logic-bench: synthetic tt parameters from tests/cases/model_tt.params"
	bash -o pipefail -c 'vvp -n build/tb/dll_bench.vvp +params=tests/cases/model_tt.params \
	  +ff_params=tests/cases/model_ff.params | tee build/tb/dll_bench.log'
	@grep -q '^dll_bench: done$$' build/tb/dll_bench.log \
	  || (echo "logic-bench: dll_bench stopped before its last case"; exit 1)
	$(MAKE) -s reset-test

# Reset test
reset-test:
	@mkdir -p build/tb
	iverilog -g2012 -Wall -o build/tb/reset_tb.vvp -s reset_tb tb/reset_tb.sv rtl/dll_ctrl.sv
	vvp -n build/tb/reset_tb.vvp

# Run the trim search of the controller on a table of line delays
# tests/cases/fine_cal_line.txt is a synthetic table. A table of transistor delays runs the same
# way through CASE.
CASE ?= tests/cases/fine_cal_line.txt
fine-cal-case:
	@mkdir -p build/tb
	iverilog -g2012 -Wall -I benches -o build/tb/fine_cal_tb.vvp -s fine_cal_tb tb/fine_cal_tb.sv rtl/dll_ctrl.sv
	vvp -n build/tb/fine_cal_tb.vvp +case=$(CASE)

# Test the measurement code
pytest:
	python3 -m pytest -v tests

# Run the transistor loop at tt
sim: netlists
	signoff sim $(CONFIG) loop --corner tt

# Sign off every row at every corner
signoff: netlists
	signoff run $(CONFIG) -j $(BENCH_JOBS)

# Report every margin again with wire loads doubled, outside CI
wire2: netlists
	signoff run sweeps/leidelaylock_wire2.toml --only spec -j $(BENCH_JOBS)

# Run each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlists
	signoff run sweeps/leidelaylock_crossings.toml --only spec -j $(BENCH_JOBS)

# Time the whole deck over ten reference cycles at tt
rate: netlists
	@mkdir -p build/rate
	printf '* tt\n.include $(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param wire=1\n' > build/rate/header.spice
	for cell in $(CELLS); do echo ".include $(CURDIR)/build/cells/$$cell.spice"; done > build/rate/cells.spice
	SIGNOFF_HEADER=$(CURDIR)/build/rate/header.spice SIGNOFF_NETLIST=$(CURDIR)/build/rate/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/build/rate SIGNOFF_VDD=0.7 SIGNOFF_CORNER=tt python3 benches/corner.py rate

# Measure at 3.2, 4.0 and 4.8 GHz and close the loop at 3.2 GHz, at tt, ss and ff, outside CI
# SWEEP_ARGS=--no-loop runs the measurements alone.
sweep: netlists
	@mkdir -p build/sweep
	printf '* tt\n.include $(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param wire=1\n' > build/sweep/header_tt.spice
	printf '* ss\n.include $(PDK_ROOT)/asap7/models/ngspice/7nm_SS.pm\n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n.param wire=1\n' > build/sweep/header_ss.spice
	printf '* ff\n.include $(PDK_ROOT)/asap7/models/ngspice/7nm_FF.pm\n.temp -40\n.param vdd=0.735\n.param rscale=0.8\n.param cscale=0.8\n.param wire=1\n' > build/sweep/header_ff.spice
	for cell in $(CELLS); do echo ".include $(CURDIR)/build/cells/$$cell.spice"; done > build/sweep/cells.spice
	python3 benches/sweep.py sweep --folder build/sweep --slots $(or $(SLOTS),6) $(SWEEP_ARGS)

# Start from reset at tt and 4.8 GHz through measurement, load and lock on the whole deck, then
# through the calibration to ready on the closed-loop blocks, outside CI
coldstart: netlists
	@mkdir -p build/coldstart
	printf '* tt\n.include $(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param wire=1\n' > build/coldstart/header_tt.spice
	for cell in $(CELLS); do echo ".include $(CURDIR)/build/cells/$$cell.spice"; done > build/coldstart/cells.spice
	python3 benches/sweep.py coldstart --folder build/coldstart --slots $(or $(SLOTS),4)

# Run the model from 3.2 to 4.8 GHz in 0.05 GHz steps at tt, ss and ff, each corner from its own
# block runs, outside CI
.PHONY: model-sweep
model-sweep: netlists
	@mkdir -p build/model_sweep
	printf '* tt\n.include $(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param wire=1\n' > build/model_sweep/header_tt.spice
	printf '* ss\n.include $(PDK_ROOT)/asap7/models/ngspice/7nm_SS.pm\n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n.param wire=1\n' > build/model_sweep/header_ss.spice
	printf '* ff\n.include $(PDK_ROOT)/asap7/models/ngspice/7nm_FF.pm\n.temp -40\n.param vdd=0.735\n.param rscale=0.8\n.param cscale=0.8\n.param wire=1\n' > build/model_sweep/header_ff.spice
	for cell in $(CELLS); do echo ".include $(CURDIR)/build/cells/$$cell.spice"; done > build/model_sweep/cells.spice
	python3 benches/modelsweep.py --folder build/model_sweep

# Route the controller and time it at the slow and fast corners, then draw the layout
flow:
	python3 flow/run.py build/flow
	python3 flow/layout.py build/flow

# Time late and hold against ck_div on transistors, for the controller's constraints
port-timing: netlists
	python3 flow/port_timing.py build/port_timing

# Draw the datasheet plots from a signoff run folder, named for the titles
# make plots RUN=build/signoff/leidelaylock NAME=R14
RUN ?= build/signoff/leidelaylock
plots:
	@test -n "$(NAME)" || (echo "plots: give NAME, the run's name"; exit 1)
	python3 doc/tuning_plot.py $(RUN) $(NAME)
	python3 doc/noise_plot.py $(RUN) --name $(NAME)
	python3 flow/layout.py $(RUN)/spec/flow/tt

test: netlists lint logic pytest signoff

clean:
	rm -rf build spec
