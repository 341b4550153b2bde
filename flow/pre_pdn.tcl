# Take the kolm_dbl rows out while pdngen draws the follow-pin rails, which
# would otherwise put VDD on their outer edges where our VGND rails lie. The
# hook is sourced inside a procedure, so the rows go in a global.
#
# global_connect skips don't-touch instances, so the mark comes off until
# the PDN script has connected our supply pins by the design's own rules.
source [file join [file dirname [info script]] kolm_instances.tcl]
kolm_check_hooks [array get ::env]
puts "dont_touch lifted for PDN: [mark_kolm_instances 0] kolm instances"

set ::kolm_rows {}
set block [ord::get_db_block]
foreach row [$block getRows] {
    set site [$row getSite]
    if {[$site getName] ne "kolm_dbl"} {
        continue
    }
    lassign [$row getOrigin] x y
    lappend ::kolm_rows [list [$row getName] $site $x $y [$row getOrient] \
        [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
}
puts "pre_pdn: [llength $::kolm_rows] kolm_dbl rows set aside"
if {[llength $::kolm_rows] == 0} {
    error "no kolm_dbl row in the floorplan"
}
