# Put the kolm_dbl rows back, mark our instances again and check every
# supply grid. Every row goes back as R0: a kolm cell is the same on its
# rails either way up, but the detailed placer gives a kit cell that lands on
# a kolm_dbl row the row's orientation, and on an MX row a kit cell's VPWR
# meets a VGND rail.
source [file join [file dirname [info script]] kolm_instances.tcl]
kolm_check_hooks [array get ::env]
set block [ord::get_db_block]
foreach row $::kolm_rows {
    lassign $row name site x y orient direction count spacing
    odb::dbRow_create $block $name $site $x $y R0 $direction $count $spacing
}
puts "post_pdn: [llength $::kolm_rows] kolm_dbl rows restored"

# an instance that global_connect left open would pass check_power_grid
foreach inst [kolm_instances] {
    foreach iterm [$inst getITerms] {
        set type [[$iterm getMTerm] getSigType]
        if {($type eq "POWER" || $type eq "GROUND") && [$iterm getNet] eq "NULL"} {
            error "[$inst getName]/[[$iterm getMTerm] getName] is on no supply net"
        }
    }
}
puts "dont_touch after PDN: [mark_kolm_instances 1] kolm instances"

set supplies 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        check_power_grid -net [$net getName]
        incr supplies
    }
}
if {$supplies == 0} {
    error "no supply net to check"
}
