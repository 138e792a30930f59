export DESIGN_NAME = column_control
export DESIGN_NICKNAME = column_control
export PLATFORM = sky130hd

project := $(abspath $(dir $(DESIGN_CONFIG))..)
liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the flow places and routes the netlist that the column simulates
export SYNTH_NETLIST_FILES = $(project)/build/logic/column_control.v
export SDC_FILE = $(project)/flow/column_control.sdc

# The platform's copy of the kit's cell layouts predates the kit's fix of
# clkdlybuf4s15_1, whose poly overlaps two poly contacts by 0.07 um (licon.8a),
# so the routed GDS takes the cells from the kit itself.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# repair at both corners that the timing is judged at
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# The core is far larger than the logic needs, because the stock grid's met4
# and met5 straps need about 29 um of core each way (PDN-0185 below that).
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40
export PLACE_DENSITY = 0.6
