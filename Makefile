# giant_balance build and checks

CONFIG := signoff/giant_balance.toml
CONFIGS := signoff/follower.toml signoff/x_buffer.toml signoff/z_mirror.toml signoff/bias.toml signoff/cm_loop.toml signoff/trim_dac.toml signoff/macro.toml $(CONFIG)
COSIM := build/cosim/trim_sar_cosim.so
DRAWN := follower x_buffer z_mirror bias cm_loop trim_dac
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MACRO := build/layout/giant_balance.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim layout plots signoff test crossings trim-yield balance-yield clean

all: cosim layout

cosim: $(COSIM)

# Verilator needs the timescale ahead of every module, so the wrapper goes first.
$(COSIM): rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cat rtl/trim_sar_cosim.sv rtl/trim_sar.sv > build/cosim/trim_sar_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module trim_sar_cosim trim_sar_cosim.v
	test -f $@

layout: $(LAYOUTS) $(MACRO) build/macro/giant_balance.spice

# The macro reads its leaves' GDS, so it follows every leaf.
$(MACRO): layout/giant_balance.tcl layout/shapes.tcl $(LAYOUTS)
	mkdir -p build/layout
	$(MAGIC) $< < /dev/null
	test -f $@ && test -f build/layout/giant_balance.lef

# The macro's schematic for LVS drops the core's lumped wire loads, which its drawn wiring replaces.
build/macro/giant_balance.spice: $(DRAWN:%=cells/%.spice) cells/giant_balance_core.spice cells/giant_balance.spice
	mkdir -p build/macro
	{ echo "* giant_balance macro netlist, made by make from cells/"; \
	  cat $(DRAWN:%=cells/%.spice); \
	  grep -v '^cwire_' cells/giant_balance_core.spice; \
	  cat cells/giant_balance.spice; } > $@

build/layout/%.gds: layout/%.tcl layout/shapes.tcl layout/devices.tcl
	mkdir -p build/layout
	$(MAGIC) $< < /dev/null
	test -f $@

# The plots need matplotlib in python3, and build/model/ from make model-thd.
plots: layout
	$(PYTHON_EXE) doc/plot_layout.py $(DRAWN) giant_balance
	for cell in $(DRAWN); do signoff extract $(CONFIG) $$cell || exit 1; done
	python3 doc/plot_cycle.py
	python3 doc/plot_transfer.py
	rm -rf build/plots/thd
	signoff sim $(CONFIG) thd --corner tt --out build/plots/thd
	python3 doc/plot_thd.py build/model/thd.csv build/plots/thd/spec/values.csv
	python3 doc/plot_codes.py build/model/bench

# Every configuration runs, and any that fails fails the target.
signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all
	bash tests/run
	$(MAKE) --no-print-directory signoff

# Crossings are recorded whether they pass or not.
crossings: all
	-signoff run crossings/crossings.toml --out build/crossings
	python3 doc/results.py crossings/crossings.toml build/crossings/spec "make crossings at $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)" doc/crossings.md

# The yield run is recorded whether it passes or not.
trim-yield: all
	-signoff sim $(CONFIG) trim --corner tt --samples 200 --out build/trim_yield
	python3 doc/trim_yield.py build/trim_yield "make trim-yield at $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)" doc/trim_yield.md

# The balance yield uses its own seed, so it draws other parts than the sign-off
# run, and is recorded whether it meets the aim or not.
BALANCE_SEED := 2027
comma := ,
space := $(subst ,, )

balance-yield: all
	-signoff sim $(CONFIG) transfer --corner tt,ss_cold,ff_hot --samples 100 --seed $(BALANCE_SEED) --out build/balance_yield
	python3 doc/balance_yield.py build/balance_yield "make balance-yield at $$(git rev-parse --short HEAD), seed $(BALANCE_SEED), $$(date -u +%Y-%m-%d)" "the extracted $(subst $(space),$(comma) ,$(DRAWN)) (capacitance only)" doc/balance_yield.md

# Model records use the model alone, with parameters from one model bench run
# at tt, and are recorded whether they pass or not.
MODEL_RUN := build/model/bench/spec/model/tt

.PHONY: model-bench linearity model-thd

model-bench: layout
	rm -rf build/model/bench
	mkdir -p build/model
	-signoff sim $(CONFIG) model --corner tt --out build/model/bench
	test -f $(MODEL_RUN)/model_parameters.svh

linearity: model-bench
	python3 benches/model_figures.py linearity $(MODEL_RUN) build/model/linearity.csv
	{ echo "make linearity at $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"; cat $(MODEL_RUN)/netlists.txt; } > build/model/linearity.run
	python3 doc/model_records.py build/model doc/model_records.md

model-thd: model-bench
	python3 benches/model_figures.py thd-sweep $(MODEL_RUN) build/model/thd.csv
	{ echo "make model-thd at $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"; cat $(MODEL_RUN)/netlists.txt; } > build/model/thd.run
	python3 doc/model_records.py build/model doc/model_records.md

clean:
	rm -rf build
