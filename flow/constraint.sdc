# =====================================================================
#  constraint.sdc -- SAHRA logic timing on the p2 clock
# =====================================================================

current_design sahra_logic

# clock
create_clock -name p2 -period 100.0 -waveform {0.0 50.0} [get_ports p2]

# p2 as data into the selects
# The clock is stopped at the gates that drive the selects, so the selects
# are timed as data paths from p2 and never as clock pins. The register's
# clock inverter keeps it.
set selects      [get_ports {selp selpb selz selzb seln selnb}]
set select_gates {}
foreach pin [get_pins -of_objects [get_nets {selp selpb selz selzb seln selnb}] -filter "direction == output"] {
    lappend select_gates [get_full_name [get_cells -of_objects $pin]]
}
if {[llength $select_gates] != 6} {
    error "found [llength $select_gates] gates driving the six selects"
}
foreach pin [get_pins -of_objects [get_nets p2] -filter "direction == input"] {
    if {[lsearch -exact $select_gates [get_full_name [get_cells -of_objects $pin]]] >= 0} {
        set_sense -type clock -stop_propagation -clocks [get_clocks p2] $pin
    }
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# port environment
# 15 fF is the switch-driver load on each select of the drawn decode.
set_input_transition 0.2   [all_inputs]
set_load             0.015 [all_outputs]

# comparator decisions
# Decisions of 5 mV overdrive at ss_cold arrive by 0.5 ns after p2 rise.
# New decisions may start at compclk rise, 0.7 ns ahead of p2 rise.
set decisions [get_ports {dhi dlo rdyhi rdylo}]
set_input_delay -clock p2 -max  0.5 $decisions
set_input_delay -clock p2 -min -0.7 $decisions

# asynchronous clear
# rstn may change only within 2 ns of clk rise, which comes 1.2 ns ahead
# of p2 rise, so its release stays half a period from the capturing fall.
set_input_delay -clock p2 -max  0.8 [get_ports rstn]
set_input_delay -clock p2 -min -1.2 [get_ports rstn]

# DAC selects
# On: valid 1.5 ns after p2 rise. Off: within 0.5 ns of p2 fall, before p1 rises.
set_max_delay 1.5 -from      $decisions     -to $selects
set_max_delay 1.5 -rise_from [get_ports p2] -to $selects
set_max_delay 0.5 -fall_from [get_ports p2] -to $selects

# output code
# 2.0 ns: at ss_100C_1v60 the inverter and the stock tree add 0.55 ns ahead of the 0.95 ns dfrtp_1.
set_max_delay 2.0 -fall_from [get_clocks p2] -to [get_ports {code1 code0}]
