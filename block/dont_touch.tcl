# Every kolm instance keeps its cell through resizing and buffering.
# global_connect skips instances marked do not touch, so the supplies are
# connected first, as the platform's PDN script connects them.
source [file join [file dirname [info script]] kolm_instances.tcl]

add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

puts "dont_touch: [mark_kolm_instances 1] kolm instances"
