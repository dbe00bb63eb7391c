# ------------------------------------------------------------------------------
# figures.tcl : bench figures from a run's records
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

proc usage {} {
    puts stderr "usage: tclsh figures.tcl acquire|tracking|interpolator|slicer_offset ?FOLDER?"
    exit 2
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    usage
}
lassign $argv bench folder
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "figures.tcl: no folder given and SIGNOFF_DIR is not set"
        exit 2
    }
    set folder $env(SIGNOFF_DIR)
}

if {[catch {
    switch -- $bench {
        acquire {
            # codes.txt: cycle code, cycle 0 being the cycle after release
            set record {}
            foreach row [measure::read_table [file join $folder codes.txt] 2] {
                lappend record [lindex $row 1]
            }
            set result [measure::acquisition $record]
            foreach name {lock_cycles start_distance_lsb locked final_code} {
                measure::figure $name [dict get $result $name]
            }
            if {[catch {measure::fine_start $record} fine]} {
                puts "acquire: $fine"
            } else {
                measure::figure fine_start_cycle $fine
            }
        }
        tracking {
            # tracking.txt: delay_ps start_code cycle code
            set starts [dict create]
            set records [dict create]
            foreach row [measure::read_table [file join $folder tracking.txt] 4] {
                lassign $row delay start cycle code
                if {![dict exists $starts $delay]} {
                    dict set starts $delay $start
                }
                dict lappend records $delay $code
            }
            set runs {}
            dict for {delay start} $starts {
                lappend runs [list $delay $start [dict get $records $delay]]
            }
            set result [measure::tracking $runs]
            measure::figure phase_error_lsb [dict get $result phase_error_lsb]
            measure::figure start_distance_lsb [dict get $result start_distance_lsb]
            measure::figure zero_code [dict get $result zero_code]
            foreach run [dict get $result runs] {
                lassign $run delay locked distance fine
                puts [format "tracking run at %g ps: fine steps from cycle %d, locked code %.3f, start %.3f LSB away, error %.3f LSB" \
                          $delay $fine $locked $distance \
                          [measure::tracking_error $locked [dict get $result zero_code] $delay]]
            }
        }
        interpolator {
            # phases.txt: code phase_ps
            measure::figure inl_lsb [expr {abs([measure::inl [measure::read_table [file join $folder phases.txt] 2]])}]
        }
        slicer_offset {
            # decisions.txt: position_lsb decision
            measure::figure phase_offset_lsb [measure::flip_point [measure::read_table [file join $folder decisions.txt] 2]]
        }
        default {
            usage
        }
    }
} message]} {
    puts stderr "figures.tcl $bench: $message"
    exit 1
}
