# Controller (certa_ctrl): its routed transistor netlist spice/certa_ctrl.sp, which every macro bench simulates.
# rtl/certa_ctrl.sv goes through the kit's stock OpenROAD flow (flow/run.sh, which also prints the flow bench's
# figures and writes the routed block's CDL, build/flow/certa_ctrl.cdl); scripts/ctrl_netlist.py makes the
# ngspice subcircuit of it. The netlist is committed with its generator. Included by the project's Makefile;
# paths are from the project's root.

CTRL_FLOW_SRC := rtl/certa_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/sta.tcl flow/cdl.tcl

.PHONY: ctrl
ctrl: spice/certa_ctrl.sp

build/flow/certa_ctrl.cdl: $(CTRL_FLOW_SRC)
	flow/run.sh

spice/certa_ctrl.sp: scripts/ctrl_netlist.py build/flow/certa_ctrl.cdl
	$(PYTHON) scripts/ctrl_netlist.py --cdl build/flow/certa_ctrl.cdl --out $@
