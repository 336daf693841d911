# meisense: build, test and sign-off.
#   make conv     the main job: a conversion of the whole channel at the typical corner, held outputs against ideal
#   make test     the tests of the project's own tools (pytest)
#   make check    signoff run on every configuration in signoff/ (minutes; the verdict is its last line)
PYTHON ?= python3
PORTS  := CLK EN STOP DEC CAL TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 TRIM_5 RST CLR FSTOP HS DONE DRDY ERR
SIMDIR := build/signoff/meisense.sim.chan_conv/spec/chan_conv/tt

.PHONY: all setup build gmid ctrl test conv spread check clean
all: build

setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

build: gmid ctrl

gmid: build/gmid/summary.md
build/gmid/summary.md: tools/gmid.py tools/rawfile.py | build/.setup
	$(PYTHON) tools/gmid.py --out build/gmid

ctrl: build/ctrl/meisense_ctrl.spice
build/ctrl/meisense_ctrl.v: rtl/meisense_ctrl.sv flow/synth.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c flow/synth.tcl
build/ctrl/meisense_ctrl.spice: build/ctrl/meisense_ctrl.v tools/v2spice.py
	$(PYTHON) tools/v2spice.py $< --top meisense_ctrl --ports "$(PORTS)" -o $@

test: build/.setup
	$(PYTHON) -m pytest -q tests

conv: build
	signoff sim signoff/meisense.toml chan_conv --corner tt --samples 0 || echo "conv: a row above is missed or the run failed"
	$(PYTHON) tools/gain.py --raw $(SIMDIR)/chan_conv.raw --frames

# Design review R11: the spread of the full-scale gain over three mismatch samples at tt (three whole-channel
# runs of about 50 minutes each: too long for CI; the result is recorded in docs/design-notes.md when run).
spread: build
	signoff sim signoff/meisense.toml chan_conv --corner tt --samples 3 -j 3

check: build
	@for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
