# Figures of one path from the text of OpenSTA's report_checks

package require Tcl 8.6

namespace eval sta_paths {}

# Launch edge, arrival, slack and time borrowed of the first path in the
# text. The launch edge is the clock line that opens the data path, ahead of
# its arrival time.
proc sta_paths::figures {text} {
    if {![regexp -line -indices {^\s*(-?[0-9.]+)\s+data arrival time} $text arrival_line arrival]
            || ![regexp -line {^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $text -> slack]} {
        error "no path in the report"
    }
    set data_path [string range $text 0 [lindex $arrival_line 0]]
    set arrival [string range $text {*}$arrival]
    if {![regexp -line {^\s*-?[0-9.]+\s+(-?[0-9.]+)\s+clock (\S+) \((rise|fall) edge\)} $data_path -> time clock edge]} {
        error "no launch clock edge in the report"
    }
    set borrowed 0.00
    regexp -line {^actual time borrow\s+(-?[0-9.]+)} $text -> borrowed
    dict create arrival $arrival slack $slack borrowed $borrowed \
        clock $clock edge $edge edge_time $time
}
