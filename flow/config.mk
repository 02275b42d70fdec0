export DESIGN_NAME = docfin_digital
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DOCFIN_ROOT)/rtl/docfin_decode.sv \
                       $(DOCFIN_ROOT)/rtl/docfin_align.sv \
                       $(DOCFIN_ROOT)/rtl/docfin_digital.sv
export SDC_FILE      = $(DOCFIN_ROOT)/flow/docfin_digital.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner unless it is given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The decoder's adders are a few bits wide, and ABC maps them faster as plain logic than the
# platform's full-adder cells, which take over 1 ns each at the slow corner.
export ADDER_MAP_FILE :=
