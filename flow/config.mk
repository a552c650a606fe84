# Sequencer through the stock OpenROAD flow for sky130hd. olesig.flow sets OLESIG_ROOT, WORK_HOME and the
# Liberty files of both corners.
export DESIGN_NAME = olesig_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(OLESIG_ROOT)/rtl/olesig_sequencer.sv
export SDC_FILE = $(OLESIG_ROOT)/flow/olesig_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Repair at both ends of the library
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
