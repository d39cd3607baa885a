current_design julock_ctrl

set ref_period 40.0

# fpre is a quarter of 1689 MHz, 10% above the 1535 MHz that the ring bench at ff (schematic with wire
# estimates) gives for band 7 at the top preset tap, 2/3 of 1.89 V.
set fpre_period 2.37

create_clock -name ref -period $ref_period [get_ports ref]
create_clock -name fpre -period $fpre_period [get_ports fpre]

# counts cross between the two clocks only through synchronisers
set_clock_groups -asynchronous -group [get_clocks ref] -group [get_clocks fpre]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# the analog pins and the register port switch far slower than a reference period,
# so a tenth of the period is left outside on each side.
set port_delay [expr {0.1 * $ref_period}]
set_input_delay $port_delay -clock ref [all_inputs -no_clocks]
set_output_delay $port_delay -clock ref [all_outputs]
