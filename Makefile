CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG  := signoff/addro.toml
CORNER  ?= typical

.PHONY: all setup rtl run test pytest signoff sim design layout crossings records plots pn-check clean

all: rtl

setup:
	python3 -m pip install -q -r requirements.txt
	$(MAKE) rtl

rtl:
	$(MAKE) -C rtl

# WHOLE CIRCUIT AT ONE CORNER
run: rtl
	mkdir -p build
	signoff sim $(CONFIG) top --corner $(CORNER) --samples 0 --out build/run > build/run.log
	@grep -o -E '(f_ghz|count|count_expected|count_err|duty_pct|power_mw)=[^,]*' build/run.log || { cat build/run.log; exit 1; }

# ONE BENCH WHILE DESIGNING (make sim BENCH=trim CORNER=slow_hot)
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# BLOCK BENCHES OUTSIDE CI (make design BENCH=core_f AT="--at code=0,16,31")
design:
	signoff sim benches/design.toml $(BENCH) --corner $(CORNER) --samples 0 $(AT)

# CROSSINGS OUTSIDE CI (make crossings; figures in build/crossings/*.log)
CROSSINGS := fast_hot_low slow_cold_high slow_bcs fast_wcs
CROSS_BENCHES := core_f startup stab duty top duty_loop
crossings: rtl
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do echo "$$bench $$corner"; done; done | \
	  xargs -P 6 -n 2 sh -c 'signoff sim benches/design.toml $$0 --corner $$1 --samples 0 --out build/crossings/$$0-$$1 \
	    $$(test $$0 = duty && echo --at vctrl=0.9) > build/crossings/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"'

# MODEL RECORDS OUTSIDE CI (make records: the model bench at the sign-off corners and the crossings, into
# doc/records/*.csv; make plots then draws the datasheet's curves from them)
RECORD_CORNERS := typical slow_hot slow_cold fast_cold $(CROSSINGS)
records: rtl
	mkdir -p build/records
	for corner in $(RECORD_CORNERS); do echo $$corner; done | \
	  xargs -P 4 -I{} sh -c 'signoff sim benches/design.toml model --corner {} --samples 0 --out build/records/{} \
	    > build/records/{}.log 2>&1; echo "{} exit $$?"'
	python3 tools/records.py build/records doc/records

plots:
	python3 tools/plots.py

# LONG-TRANSIENT PHASE-NOISE CHECK OUTSIDE CI (about 20 CPU-minutes; figures in the README)
pn-check:
	signoff sim benches/design.toml pn_check --corner typical --samples 0

# OWN LAYOUT RULES ON THE DRAWN CORE
.PHONY: rules
rules:
	python3 tools/layout_rules.py build/layout/core.gds --cell core

# DRAWN CORE (build/layout/core.gds; doc/core_layout.png with LAYOUT_PNG=1)
layout:
	mkdir -p build/layout && rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	python3 layout/resistor_layers.py build/layout/core.gds
	$(if $(LAYOUT_PNG),python3 layout/png.py build/layout/core.gds doc/core_layout.png)

pytest:
	python3 -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest layout rules signoff

clean:
	rm -rf build
