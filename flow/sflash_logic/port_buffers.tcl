# ------------------------------------------------------------------
# port_buffers.tcl    port buffers held at buf_2
# ------------------------------------------------------------------

# Timing repair upsized some hit buffers up to buf_12 (9.2 fF of gate
# against 2.3 fF), which loads the units unevenly and slows their
# decision, so every port keeps the buf_2 that buffer_ports put in.
# The later global_connect passes over untouchable cells, so their
# supply pins are tied first.
global_connect
set_dont_touch [get_cells {input* output*}]
