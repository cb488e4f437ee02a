# ------------------------------------------------------------------------------
# pins.tcl    sides of the logic's pins
# ------------------------------------------------------------------------------

# register side
set_io_pin_constraint -region left:* -pin_names {clk rst_n reg_we reg_addr* reg_wdata* reg_rdata* locked cal_fail}

# counted clock and phase flag
set_io_pin_constraint -region bottom:* -pin_names {fb4 wide}

# static controls to the level shifters
set_io_pin_constraint -region right:* -pin_names {en_bias en_vco en_div band* trim* hold}
