# =====================================================================
#  pre_cts.tcl -- register clock inverter kept for the tree
# =====================================================================

# register clock inverter
# The stock flow clones each clock inverter next to its registers, which
# would delete the net p2_fall that the tree builder is told to start from.
set inverters [get_cells -of_objects [get_pins -of_objects [get_nets p2_fall] -filter "direction == output"]]
if {[llength $inverters] != 1} {
    error "p2_fall has [llength $inverters] drivers, expected the register clock inverter"
}
set_dont_touch $inverters
