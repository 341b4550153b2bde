# Run every tests/*.test file and exit non-zero on any failure
package require Tcl 8.6
package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]]
tcltest::configure {*}$argv

# runAllTests returns 1 when a test failed or a file errored while loading,
# but it never sets the exit status, so we do that here.
if {[tcltest::runAllTests]} {
    exit 1
}
