# CALIBRATION LOGIC THROUGH THE STOCK FLOW
PDK_ROOT ?= /opt/pdk
FLOW_GDS := build/flow/results/ihp-sg13g2/calib_fsm/base/6_final.gds

.PHONY: flow flow-plot
flow:
	tclsh benches/flow.tcl

flow-plot:
	@test -f $(FLOW_GDS) || { echo "no $(FLOW_GDS): run make flow first"; exit 1; }
	@mkdir -p doc/plots
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r flow/calib_fsm/plot.py \
	  -rd pdk=$(PDK_ROOT) -rd gds=$(FLOW_GDS) -rd out=doc/plots/calib_fsm_layout.png
