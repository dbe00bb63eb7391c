# ------------------------------------------------------------------------------
# ctrl.test : integrator bench in Icarus
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [makeDirectory ctrl]

test ctrl-1 {the integrator bench builds and every check passes} -body {
    exec iverilog -g2012 -o [file join $folder bench] \
        [file join $root rtl kitap_ctrl.sv] [file join $root tests kitap_ctrl_tb.sv]
    set output [exec vvp -n [file join $folder bench]]
    regexp {kitap_ctrl_tb: (\d+) checks, (\d+) failures} $output -> checks failures
    list [expr {$checks > 40}] $failures
} -result {1 0}

removeDirectory ctrl
cleanupTests
