# the clock buffer in the RTL is the whole tree, so keep it from the timing-driven
# placer, which removes buffers, and from the tree builder
set_dont_touch [get_cells clock_buffer]
set_dont_touch [get_nets clk_buf]
# the input hold buffers have no setup to gain, but keep them from being merged away
set_dont_touch [get_cells *_hold*]
