# giant_balance build and checks

CONFIG := signoff/giant_balance.toml
COSIM := build/cosim/trim_sar_cosim.so

.PHONY: all cosim signoff test crossings clean

all: cosim

cosim: $(COSIM)

# Verilator needs the timescale ahead of every module, so the wrapper goes first.
$(COSIM): rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cat rtl/trim_sar_cosim.sv rtl/trim_sar.sv > build/cosim/trim_sar_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module trim_sar_cosim trim_sar_cosim.v
	test -f $@

signoff: all
	signoff run $(CONFIG)

test: all
	bash tests/run
	signoff run $(CONFIG)

# Crossings are recorded whether they pass or not.
crossings: all
	-signoff run crossings/crossings.toml --out build/crossings
	python3 doc/results.py crossings/crossings.toml build/crossings/spec "make crossings, $$(date -u +%Y-%m-%d)" doc/crossings.md

clean:
	rm -rf build
