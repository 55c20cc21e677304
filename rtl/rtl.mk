# Controller build and test

.PHONY: ctrl-test clean-rtl

ROOT      := $(abspath .)
RTL_BUILD := $(ROOT)/build/rtl
CTRL_SRC  := $(ROOT)/rtl/seatherm_ctrl_cosim.v $(ROOT)/rtl/seatherm_ctrl.sv

rtl: $(RTL_BUILD)/seatherm_ctrl.so

# Build the d_cosim library with ngspice's vlnggen script.
# vlnggen names its output after the first .v source, so it is renamed here.
$(RTL_BUILD)/seatherm_ctrl.so: $(CTRL_SRC)
	@echo "building the controller for d_cosim"
	rm -rf $(RTL_BUILD)/seatherm_ctrl_cosim_obj_dir $(RTL_BUILD)/seatherm_ctrl_cosim.so
	mkdir -p $(RTL_BUILD)
	cd $(RTL_BUILD) && ngspice -- vlnggen $(CTRL_SRC) --top-module seatherm_ctrl_cosim -Wno-fatal > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(RTL_BUILD)/seatherm_ctrl_cosim.so || (cat $(RTL_BUILD)/vlnggen.log; false)
	mv $(RTL_BUILD)/seatherm_ctrl_cosim.so $@
	@echo "wrote $@"

ctrl-test:
	bash tests/ctrl/run.sh

clean-rtl:
	rm -rf $(RTL_BUILD)
