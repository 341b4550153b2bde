# Instances of the kolm cells in the loaded design, as database objects
proc kolm_instances {} {
    set found {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[string match kolm__* [[$inst getMaster] getName]]} {
            lappend found $inst
        }
    }
    if {[llength $found] == 0} {
        error "no kolm instance found"
    }
    return $found
}

proc mark_kolm_instances {value} {
    set kolm [kolm_instances]
    foreach inst $kolm {
        $inst setDoNotTouch $value
    }
    return [llength $kolm]
}
