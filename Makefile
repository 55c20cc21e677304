PYTHON ?= python3
TEMP ?= 27

.PHONY: all rtl demo check test signoff pending transfer crossings flow flow-power logic mismatch clean

all: rtl

include rtl/rtl.mk
include layout/layout.mk

demo: rtl extract
	$(PYTHON) tools/demo.py --temp $(TEMP)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: rtl test signoff

test: rtl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	$(MAKE) ctrl-test

# Runs that signoff starts at once. The nine conversions are the longest runs, so on five
# to eight cores at least nine start together and share the cores, rather than the ninth
# running alone after the others; on fewer cores the last round is short anyway.
CORES := $(shell nproc)
SIGNOFF_JOBS ?= $(shell if [ $(CORES) -ge 5 ] && [ $(CORES) -lt 9 ]; then echo 9; else echo $(CORES); fi)

# Run every configuration whole, then show the time of each bench and what stays open
# Both configurations simulate build/extracted/fe_core_selft0.spice, which extract writes;
# the flow bench times and measures the routed controller that flow builds
signoff: rtl extract flow
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "make: signoff run -j $(SIGNOFF_JOBS) $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	$(PYTHON) tools/run_times.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Refit the transfer and the trim table to a typical-corner parameter file of the model
# (alpha stays at 7 units of Cd); copy a new file from model_error's tt run first
transfer:
	$(PYTHON) tools/balance.py design/model_params_tt.txt --out design/balance_tt.csv
	$(PYTHON) tools/fit_transfer.py design/balance_tt.csv --balance --alpha 7 --source "design/balance_tt.csv (tools/balance.py, tt)"
	$(PYTHON) tools/trim.py design/model_params_tt.txt

# Each block's shortest bench once at the crossings, outside CI; rewrites doc/crossings.rst
# The front-end benches simulate the extracted core, which extract writes
JOBS ?= 4
crossings: rtl extract
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

# Controller through the OpenROAD flow (about 150 s); writes build/flow/controller_power.txt
flow:
	$(PYTHON) flow/flow.py

# Renew the committed power share after a flow run that moves it
flow-power: flow
	cp build/flow/controller_power.txt flow/controller_power.txt

logic:
	$(PYTHON) bench/logic.py

# Trimmed error of SAMPLES mismatch samples at tt through the model, outside CI; rewrites
# doc/mismatch.rst. The signoff run of model_error gives the netlist, the header and the
# nominal error_c that the script's own nominal run must meet.
SAMPLES ?= 10
MISMATCH_JOBS ?= 3
mismatch: rtl extract
	signoff sim signoff/seatherm.toml model_error --corner tt --out build/mismatch/signoff
	$(PYTHON) bench/mismatch.py --reference build/mismatch/signoff/spec/model_error/tt --samples $(SAMPLES) --jobs $(MISMATCH_JOBS)

clean:
	rm -rf build
