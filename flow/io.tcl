# Pin placement

# Keep div_rst_n beside the clock pin, so that its register can sit between them off the balanced tree
set_io_pin_constraint -group -order -pin_names {clk div_rst_n}
