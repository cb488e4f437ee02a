# ------------------------------------------------------------------------------
# pll_logic.sdc    clocks and crossings of the control logic
# ------------------------------------------------------------------------------

current_design pll_logic

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# ref4 at the top of the reference range
set clk_period 7.8
create_clock -name clk -period $clk_period [get_ports clk]

# fb4 at the top of band 15, above any search count
set fb4_period 7.0
create_clock -name fb4 -period $fb4_period [get_ports fb4]

# ------------------------------------------------------------------------------
# Register interface
# ------------------------------------------------------------------------------

set io_delay [expr {0.2 * $clk_period}]
set_input_delay  $io_delay -clock clk [get_ports {reg_addr* reg_wdata* reg_we}]
set_output_delay $io_delay -clock clk [get_ports {reg_rdata* locked cal_fail}]

# ------------------------------------------------------------------------------
# Static controls
# ------------------------------------------------------------------------------

# band, trim, hold and the enables are static once the search has ended, so
# each gets the whole clk period and no exception, which keeps every endpoint
# constrained.
set_output_delay 0 -clock clk [get_ports {band* trim* hold en_*}]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# OpenSTA leaves a port without an input delay untimed, so rst_n and wide get
# one of zero before their bound. Both are synchronised, and the 2 ns bound
# only keeps their nets to the first stages short.
set async_delay 2.0
set async_inputs [get_ports {rst_n wide}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay $async_delay -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ------------------------------------------------------------------------------
# fb4 count into clk
# ------------------------------------------------------------------------------

# The Gray-coded counts must reach the first synchroniser stage within one
# fb4 period, so that a sample never mixes two count changes. The bound names the
# clocks, not registers, because synthesis merges the top Gray and binary
# bits into one register.
set_max_delay $fb4_period -ignore_clock_latency -from [get_clocks fb4] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb4] -to [get_clocks clk]
