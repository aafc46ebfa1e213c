# ------------------------------------------------------------------
# config.mk    ORFS settings of the ones count and compare
# ------------------------------------------------------------------

export DESIGN_NAME = sflash_logic
export PLATFORM    = sky130hd

export VERILOG_FILES ?= rtl/sflash_logic.v rtl/sflash_csa.v
export SDC_FILE      ?= flow/sflash_logic/sflash_logic.sdc

# ------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------

# The compressors are left to ABC. Mapped to the kit's full adders the
# compare took 6.9 ns at ss_100C_1v60 before placement, and with maj3
# allowed 6.0 ns, against 4.0 ns in xnor2 and and-or gates.
export ADDER_MAP_FILE :=
export ABC_AREA        = 0
export DONT_USE_CELLS += sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 \
                         sky130_fd_sc_hd__maj3_4

# Each compressor is mapped alone and kept whole, so that the trees
# keep the depth and the late inputs that the RTL gives them. ABC run
# over flat trees of the same function gave 4.1 to 5.6 ns at ss before
# placement, depending only on how the tree was written.
export SYNTH_HIERARCHICAL = 1
export SYNTH_KEEP_MODULES = sflash_csa

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Setup is repaired towards 2 ns of slack at ss with hits at 4.0 ns,
# so that the tree is sized for a later decision of the bank too.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 2.0

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------

# The logic is a strip as wide as the bank and ten rows tall, laid
# along the bank's upper edge with each hit pin under its unit's pin.
# The tree spreads along the strip, so fewer rows are slower. With max
# RC at ss_100C_1v60, hit to out took 4.87, 4.72, 4.67, 4.52 and
# 4.42 ns on six to ten rows, and ten is the first within the logic's
# 4.5 ns.
export DIE_AREA      = 0 0 340.2 32.64
export CORE_AREA     = 1.38 2.72 338.56 29.92
export PLACE_DENSITY = 0.60

export IO_CONSTRAINTS = flow/sflash_logic/pins.tcl
export PDN_TCL        = flow/sflash_logic/pdn.tcl

# ORFS buffers ports with clkdlybuf4s50_1 by default, which costs
# 0.84 ns on every hit at ss_100C_1v60.
export BUFFER_PORTS_ARGS     = -buffer_cell sky130_fd_sc_hd__buf_2
export POST_GLOBAL_PLACE_TCL = flow/sflash_logic/port_buffers.tcl

# ------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------

# The port budgets count from the built tree, so timing is repaired
# after the SDC has been read again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = flow/sflash_logic/post_cts.tcl
export LOGIC_SDC              = $(SDC_FILE)
