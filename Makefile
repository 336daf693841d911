# meisense: build, test and sign-off.
#   make conv     the main job: a conversion of the whole channel at the typical corner, held outputs against ideal
#   make test     the tests of the project's own tools (pytest)
#   make check    signoff run on every configuration in signoff/ (minutes; the verdict is its last line)
PYTHON ?= python3
PORTS  := CLK EN STOP DEC RANGE CAL TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 TRIM_5 RST CLR FSTOP HS DONE DRDY ERR \
          DEM_0 DEM_1 DEM_2 DEM_3 DEM_4 DEM_5 DEM_6 DEM_7 DEM_8 DEM_9 DEM_10 ARANGE
SIMDIR := build/signoff/meisense.sim.chan_conv/spec/chan_conv/tt

.PHONY: all setup build gmid ctrl layout layout-png test conv spread chan-cal-transistor crossings model-runs model-curves \
        model-cal plots check clean
all: build

setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

build: gmid ctrl layout

# The drawn virtual-ground core (layout/vgcore.py, gdstk): a GDS a cell under build/gds, never committed.
layout: build/gds/vgamp.gds build/gds/trimdac.gds
build/gds/%.gds: layout/vgcore.py cells/%.spice | build/.setup
	$(PYTHON) layout/vgcore.py --out build/gds --cell $*

# The PNGs of the drawn cells in docs/ (generated; KLayout's Python module is $PYTHON_EXE's)
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/gds/vgamp.gds docs/vgamp_layout.png
	$(PYTHON_EXE) tools/layout_png.py build/gds/trimdac.gds docs/trimdac_layout.png

gmid: build/gmid/summary.md
build/gmid/summary.md: tools/gmid.py tools/rawfile.py | build/.setup
	$(PYTHON) tools/gmid.py --out build/gmid

KITV   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The controller as kit-cell transistors (meisense_ctrl.spice) and in d_cosim (meisense_ctrl_cosim.spice runs
# meisense_ctrl.vvp, the same netlist compiled by Icarus with the kit's functional models and unit delays).
ctrl: build/ctrl/meisense_ctrl.spice build/ctrl/meisense_ctrl_cosim.spice build/ctrl/meisense_ctrl.vvp
build/ctrl/meisense_ctrl.v: rtl/meisense_ctrl.sv flow/synth.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c flow/synth.tcl
build/ctrl/meisense_ctrl.spice: build/ctrl/meisense_ctrl.v tools/v2spice.py
	$(PYTHON) tools/v2spice.py $< --top meisense_ctrl --ports "$(PORTS)" -o $@
build/ctrl/meisense_ctrl_cosim.spice: build/ctrl/meisense_ctrl.v tools/v2spice.py
	$(PYTHON) tools/v2spice.py $< --top meisense_ctrl --ports "$(PORTS)" -o $@ \
	  --cosim build/ctrl/meisense_ctrl.vvp --inputs "CLK EN STOP DEC RANGE"
build/ctrl/meisense_ctrl.vvp: build/ctrl/meisense_ctrl.v benches/ctrl_cosim.v
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -s ctrl_cosim -o $@ benches/ctrl_cosim.v $< \
	  $(KITV)/primitives.v $(KITV)/sky130_fd_sc_hd.v

test: build/.setup
	$(PYTHON) -m pytest -q tests

conv: build
	signoff sim signoff/meisense.toml chan_conv --corner tt --samples 0 || echo "conv: a row above is missed or the run failed"
	$(PYTHON) tools/gain.py --raw $(SIMDIR)/chan_conv.raw --frames

# Design review R11: the spread of the full-scale gain and of the offset (the last 0 % frame) over three mismatch
# samples at tt (three whole-channel runs: too long for CI; the result is recorded in docs/design-notes.md when
# run). Each sample's gain_err_pct and zero_err_pct_fs are printed; signoff's own run adds a nominal one.
spread: build
	signoff sim signoff/meisense.toml chan_conv --corner tt --samples 3 -j 3 --out build/spread
	@for s in 1 2 3; do echo "sample $$s:"; $(PYTHON) tools/gain.py --raw build/spread/spec/chan_conv/tt_sample_$$s/chan_conv.raw \
	  --figures gain_err_pct,zero_err_pct_fs || exit 1; done

# The calibration with the controller as kit-cell transistors against the same netlist in d_cosim, at the three
# corners, nominal sample (outside CI: the transistor controller is about 15 minutes of CPU a corner). cal_cycles
# and code must be equal; the result is recorded in docs/design-notes.md with its date.
CORNERS := tt ss_cold ff_hot
chan-cal-transistor: build
	@status=0; for c in $(CORNERS); do \
	  signoff sim signoff/meisense.toml chan_cal --corner $$c --samples 0 --out build/calcmp/cosim_$$c > build/calcmp_cosim_$$c.log 2>&1 & \
	  signoff sim signoff/meisense.toml chan_cal_tr --corner $$c --samples 0 --out build/calcmp/tr_$$c > build/calcmp_tr_$$c.log 2>&1 & \
	done; wait; \
	for c in $(CORNERS); do \
	  a=$$(grep -o 'cal_cycles=[0-9.]*, code=[0-9.]*' build/calcmp_cosim_$$c.log | head -1); \
	  b=$$(grep -o 'cal_cycles=[0-9.]*, code=[0-9.]*' build/calcmp_tr_$$c.log | head -1); \
	  echo "$$c: d_cosim [$$a] transistors [$$b]"; \
	  if [ -z "$$a" ] || [ "$$a" != "$$b" ]; then echo "$$c: MISMATCH or missing figure"; status=1; fi; \
	done; exit $$status

# Each block's shortest bench once at the crossings that the three corners leave out (benches/crossings.toml),
# nominal sample, outside CI; the rows' verdicts at each crossing are collected in build/crossings/table.txt and
# written into docs/design-notes.md with the date of the run.
XCORNERS := ss_m40_1v98 ss_125_1v62 ff_m40_1v98 ff_125_1v62 ss_cold_plow ff_hot_phigh
XBENCHES := vgamp_dc vgerr trimdac_dc mirror_dc mirror_mm keepalive_dc integ_tran hold_mid intloop comp_td bias_op
# one run a core at a time, the longest bench (vgamp_dc, its DC sweeps: some 15 minutes a crossing) first
XJOBS    := $(shell nproc)
crossings: build
	@mkdir -p build/crossings; for b in $(XBENCHES); do for c in $(XCORNERS); do echo "$$c $$b"; done; done | \
	  xargs -P $(XJOBS) -L 1 sh -c 'signoff sim benches/crossings.toml $$1 --corner $$0 --samples 0 -j 1 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1'; \
	for c in $(XCORNERS); do for b in $(XBENCHES); do \
	  echo "== $$c $$b"; grep -E "^(row|$$b) " build/crossings/$$c.$$b.log || echo "no result (see build/crossings/$$c.$$b.log)"; \
	done; done | tee build/crossings/table.txt

# The records too long for CI, from the real-number model (model/): the model bench (benches/model.py: its block runs,
# the model's 56 levels, the transistors' full-scale gain) at the three corners into build/model/CORNER, then
#   model-curves  the transfer curve and INL at 397 levels (1 % to 100 % in 0.25 % steps) from each corner's
#                 parameters (build/model/CORNER/fine.log; tools/inl.py's figures printed)
#   model-cal     200 fixed-seed calibrations of the model at each corner (model/cal_tb.sv; build/model/CORNER/cal.log)
# Their results, failures too, are recorded in docs/design-notes.md with the date of the run.
MODEL_SV := model/table_rn.sv model/vgamp_rn.sv model/mirror_rn.sv model/keepalive_rn.sv model/integrator_rn.sv \
            model/comparator_rn.sv model/meisense_rn.sv rtl/meisense_ctrl.sv
model-runs: build
	@status=0; for c in $(CORNERS); do \
	  signoff sim signoff/meisense.toml model --corner $$c --samples 0 --out build/model/$$c > build/model_$$c.log 2>&1 & \
	done; wait; for c in $(CORNERS); do \
	  test -s build/model/$$c/spec/model/$$c/params.svh || { echo "model-runs: $$c gave no parameters (build/model_$$c.log)"; status=1; }; \
	  grep -E '^model ' build/model_$$c.log; done; exit $$status
model-curves: model-runs
	@for c in $(CORNERS); do d=build/model/$$c/spec/model/$$c; \
	  iverilog -g2012 -I $$d -I model -s model_tb -o $$d/fine.vvp $(MODEL_SV) model/model_tb.sv && \
	  vvp -n $$d/fine.vvp +fine > $$d/fine.log && echo "== $$c (397 levels)" && \
	  $(PYTHON) tools/inl.py --log $$d/fine.log || exit 1; done
model-cal: model-runs
	@for c in $(CORNERS); do d=build/model/$$c/spec/model/$$c; \
	  iverilog -g2012 -I $$d -I model -s cal_tb -o $$d/cal.vvp $(MODEL_SV) model/cal_tb.sv && \
	  vvp -n $$d/cal.vvp > $$d/cal.log && grep -qx 'cal_tb complete' $$d/cal.log && echo "== $$c (200 offsets)" && \
	  grep -E '^[a-z_]+ = ' $$d/cal.log || { echo "model-cal: $$c failed ($$d/cal.log)"; exit 1; }; done

check: build
	@for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
