# kolm domino cells: timing exceptions for the design's SDC. Source this
# file after the design's clocks are created:
#   source $::env(KOLM_ROOT)/flow/kolm.sdc
#
# A footless cell's data pins must fall before their own CLK falls in the
# same cycle (a setup_falling check). OpenSTA pairs that check with the next
# CLK fall, a period later, so the fall is moved back to the same cycle.
foreach kolm_cell [get_cells -hierarchical -quiet *] {
    if {[get_property $kolm_cell ref_name] ne "kolm__and3_domino_footless_1"} {
        continue
    }
    foreach kolm_pin {A B C} {
        set_multicycle_path -setup 0 -fall_to [get_pins [get_full_name $kolm_cell]/$kolm_pin]
    }
}
