CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG  := signoff/addro.toml
CORNER  ?= typical
JOBS    ?= 4
EXTRACTED := build/layout/core.spice

.PHONY: all setup rtl run test pytest signoff sim design layout crossings records plots pn-check extraction-check mismatch-check clean

all: rtl

setup:
	python3 -m pip install -q -r requirements.txt
	$(MAKE) rtl

rtl:
	$(MAKE) -C rtl

# MAIN JOB: THE MACRO SEARCHED AT ONE CORNER
# The duty bench searches the code on the whole circuit with VFORCE selected, then runs it from VCTRL 0.9 V. Its
# rows are printed as met or missed, and only a run that prints no figures fails.
RUN_FIGURES := code|f_ghz|duty_pct|power_mw|vrep
run: rtl $(EXTRACTED)
	mkdir -p build
	@echo "searching the code and running the macro at $(CORNER), VCTRL 0.9 V (a minute or two)"
	@signoff sim $(CONFIG) duty --corner $(CORNER) --samples 0 --at vctrl=0.9 --out build/run > build/run.log 2>&1 & \
	  pid=$$!; while kill -0 $$pid 2>/dev/null; do sleep 15; kill -0 $$pid 2>/dev/null && python3 tools/progress.py build/run; done; \
	  wait $$pid; echo "signoff sim exited with $$?"
	@grep -E '^($(RUN_FIGURES)) = ' build/run/spec/duty/*/command.log || { cat build/run.log; exit 1; }
	@grep '^row ' build/run.log

# ONE BENCH WHILE DESIGNING (make sim BENCH=trim CORNER=slow_hot)
sim: rtl $(EXTRACTED)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# BLOCK BENCHES OUTSIDE CI (make design BENCH=core_f AT="--at code=0,16,31")
design: rtl $(EXTRACTED)
	signoff sim benches/design.toml $(BENCH) --corner $(CORNER) --samples 0 $(AT)

# CROSSINGS OUTSIDE CI (make crossings; figures in build/crossings/*.log)
CROSSINGS := fast_hot_low slow_cold_high slow_bcs fast_wcs slow_cold_crossed fast_hot_crossed
CROSS_BENCHES := core_f startup stab duty top duty_loop
crossings: rtl $(EXTRACTED)
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do echo "$$bench $$corner"; done; done | \
	  xargs -P 6 -n 2 sh -c 'signoff sim benches/design.toml $$0 --corner $$1 --samples 0 --out build/crossings/$$0-$$1 \
	    $$(test $$0 = duty && echo --at vctrl=0.9) > build/crossings/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"'

# MODEL RECORDS OUTSIDE CI (make records: the model bench at the sign-off corners and the crossings, into
# doc/records/*.csv; make plots then draws the datasheet's curves from them)
RECORD_CORNERS := typical slow_hot slow_cold fast_cold $(CROSSINGS)
records: rtl $(EXTRACTED)
	mkdir -p build/records
	for corner in $(RECORD_CORNERS); do echo $$corner; done | \
	  xargs -P 4 -I{} sh -c 'signoff sim benches/design.toml model --corner {} --samples 0 --out build/records/{} \
	    > build/records/{}.log 2>&1; echo "{} exit $$?"'
	python3 tools/records.py build/records doc/records

plots:
	python3 tools/plots.py

# LONG-TRANSIENT PHASE-NOISE CHECK OUTSIDE CI (about 20 CPU-minutes; figures in the README)
pn-check: rtl $(EXTRACTED)
	signoff sim benches/design.toml pn_check --corner typical --samples 0

# OWN LAYOUT RULES ON THE DRAWN CORE
.PHONY: rules
rules: $(EXTRACTED)
	python3 tools/layout_rules.py build/layout/core.gds --cell core

# MERGED EXTRACTION AGAINST SIGNOFF'S OWN (make extraction-check, outside CI): core_trim on both, f per code
# within 0.05 %. slow_cold is left out, because core_trim on signoff's own extraction ran past the bench's 20
# minutes there (1117 s of ngspice CPU at typical and 876 s at fast_cold).
CHECK_CORNERS := typical fast_cold
extraction-check: $(EXTRACTED)
	mkdir -p build/extraction-check
	for corner in $(CHECK_CORNERS); do echo "own $$corner -Dextracted="; echo "merged $$corner"; done | \
	  xargs -P 4 -L 1 sh -c 'signoff sim signoff/core.toml core_trim --corner $$1 --samples 0 $$2 \
	    --out build/extraction-check/$$0-$$1 > build/extraction-check/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	python3 tools/compare_f.py $(foreach corner,$(CHECK_CORNERS),$(foreach kind,own merged,\
	  build/extraction-check/$(kind)-$(corner)/spec/core_trim/$(corner)/command.log))

# MISMATCH ROWS ON SIGNOFF'S OWN EXTRACTION (make mismatch-check, outside CI)
# The kit draws dw and dl once an instance, so the merged m copies carry more mismatch than the drawn fingers.
# These are the trim and duty samples on the unmerged extraction, for the README beside CI's figures.
# signoff sim exits 1 on any missed row of the two benches (power among them), so the target fails only when
# a mismatch row has no figure.
MISMATCH_ROWS := trim_monotonic_mismatch trim_step_mismatch duty_mismatch
mismatch-check: rtl $(EXTRACTED)
	-signoff sim -D extracted= -j $(JOBS) signoff/addro.toml trim duty --corner typical --samples 10 --at vctrl=0.9 \
	  --out build/mismatch-check > build/mismatch-check.log 2>&1
	@for row in $(MISMATCH_ROWS); do grep -E "^row $$row, (met|missed)" build/mismatch-check.log || \
	  { echo "no figure for $$row"; tail -30 build/mismatch-check.log; exit 1; }; done

# DRAWN CORE
# build/layout/core.gds and its extraction with parallel devices merged (build/layout/core.spice), which every
# bench simulates; doc/core_layout.png with LAYOUT_PNG=1. signoff's pex check extracts the core with the
# project's extraction cleared, and writes its netlist even where LVS fails, as under a planted layout fault.
CORE_SOURCES := layout/core.tcl layout/resistor_layers.py layout/merge.py cells/core.spice cells/miller_cell.spice \
  cells/trim_bank.spice cells/trim_bias.spice
$(EXTRACTED): $(CORE_SOURCES)
	mkdir -p build/layout && rm -f build/layout/core.gds $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	python3 layout/resistor_layers.py build/layout/core.gds
	signoff run -D extracted= signoff/core.toml --only pex --out build/layout/pex > build/layout/pex.log 2>&1 || { cat build/layout/pex.log; exit 1; }
	python3 layout/merge.py build/layout/pex/netlists/core.spice $@
	$(if $(LAYOUT_PNG),python3 layout/png.py build/layout/core.gds doc/core_layout.png)

layout:
	rm -f $(EXTRACTED)
	$(MAKE) $(EXTRACTED)

pytest:
	python3 -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest layout rules signoff

clean:
	rm -rf build
