# ------------------------------------------------------------------------------
# measure.tcl : circular code and phase measurements
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {
    variable codes    256
    variable lsb_ps   39.0625
    variable period_ps 10000.0
    namespace export *
}

# ==============================================================================
# Circular arithmetic
# ==============================================================================

# difference wrapped into -128 .. +127 (fractions kept)
proc measure::wrap {difference} {
    variable codes
    set half [expr {$codes / 2}]
    set wrapped [expr {fmod($difference + $half, $codes)}]
    if {$wrapped < 0} {
        set wrapped [expr {$wrapped + $codes}]
    }
    return [expr {$wrapped - $half}]
}

# each code placed next to the one before it
proc measure::unwrap {record} {
    set unwrapped {}
    foreach code $record {
        if {[llength $unwrapped] == 0} {
            lappend unwrapped [expr {double($code)}]
        } else {
            set previous [lindex $unwrapped end]
            lappend unwrapped [expr {$previous + [wrap [expr {$code - $previous}]]}]
        }
    }
    return $unwrapped
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# mean of an unwrapped record, returned in 0 .. 256
proc measure::circular_mean {record} {
    variable codes
    set average [mean [unwrap $record]]
    set average [expr {fmod($average, $codes)}]
    if {$average < 0} {
        set average [expr {$average + $codes}]
    }
    return $average
}

proc measure::distance {from to} {
    return [expr {abs([wrap [expr {$to - $from}]])}]
}

# ==============================================================================
# Acquisition
# ==============================================================================

# record: the code in each cycle, the first being the cycle after release
proc measure::acquisition {record {window 32} {band 2.0}} {
    set count [llength $record]
    if {$count < 2 * $window} {
        error "acquisition record holds $count cycles, fewer than [expr {2 * $window}]"
    }
    check_codes $record

    set final [circular_mean [lrange $record end-[expr {$window - 1}] end]]
    set start [lindex $record 0]
    set start_distance [distance $start $final]

    # first cycle after which every code stays within the band
    set lock_cycles $count
    for {set cycle [expr {$count - 1}]} {$cycle >= 0} {incr cycle -1} {
        if {[distance [lindex $record $cycle] $final] > $band} {
            break
        }
        set lock_cycles $cycle
    }

    # a record that never moved shows no acquisition
    set unwrapped [unwrap $record]
    set moved [expr {abs([mean [lrange $unwrapped end-[expr {$window - 1}] end]] - [lindex $unwrapped 0])}]
    set locked [expr {$lock_cycles <= $count - $window && $start_distance > 0
                      && $moved >= 0.9 * $start_distance}]

    return [dict create lock_cycles $lock_cycles start_distance_lsb $start_distance \
                locked $locked final_code $final moved_lsb $moved]
}

proc measure::check_codes {record} {
    variable codes
    foreach code $record {
        if {![string is double -strict $code] || $code < 0 || $code >= $codes} {
            error "not a code: '$code'"
        }
    }
}

# ==============================================================================
# Tracking
# ==============================================================================

# error of a locked code against the zero-delay code, less the applied delay
proc measure::tracking_error {code zero_code delay_ps} {
    variable lsb_ps
    return [wrap [expr {$code - $zero_code - $delay_ps / $lsb_ps}]]
}

# first cycle whose change is not a coarse step of 2 LSB
proc measure::fine_start {record} {
    check_codes $record
    for {set cycle 1} {$cycle < [llength $record]} {incr cycle} {
        set step [wrap [expr {[lindex $record $cycle] - [lindex $record $cycle-1]}]]
        if {abs($step) != 2.0} {
            return $cycle
        }
    }
    error "the record never leaves its 2 LSB steps"
}

# runs: list of {delay_ps start_code record}; the first has zero delay. Each
# run averages the window cycles that begin settle cycles after its fine
# steps began.
proc measure::tracking {runs {settle 8} {window 32}} {
    if {[llength $runs] < 2} {
        error "tracking needs the zero-delay run and at least one delayed run"
    }
    set results {}
    foreach run $runs {
        lassign $run delay_ps start record
        check_codes $record
        check_codes [list $start]
        set fine [fine_start $record]
        set first [expr {$fine + $settle}]
        set last [expr {$first + $window - 1}]
        if {[llength $record] <= $last} {
            error "tracking run at $delay_ps ps holds [llength $record] cycles, fewer than [expr {$last + 1}] (fine steps from cycle $fine)"
        }
        set locked [circular_mean [lrange $record $first $last]]
        lappend results [list $delay_ps $locked [distance $start $locked] $fine]
    }

    lassign [lindex $results 0] zero_delay zero_code zero_start
    if {$zero_delay != 0} {
        error "the first tracking run has a delay of $zero_delay ps, not zero"
    }
    set worst_error 0.0
    set worst_start $zero_start
    foreach result [lrange $results 1 end] {
        lassign $result delay_ps locked start_distance
        set error_lsb [tracking_error $locked $zero_code $delay_ps]
        if {abs($error_lsb) > abs($worst_error)} {
            set worst_error $error_lsb
        }
        if {$start_distance > $worst_start} {
            set worst_start $start_distance
        }
    }
    return [dict create phase_error_lsb [expr {abs($worst_error)}] signed_error_lsb $worst_error \
                start_distance_lsb $worst_start zero_code $zero_code runs $results]
}

# ==============================================================================
# Interpolator linearity
# ==============================================================================

# pairs: list of {code phase_ps}, phase against a fixed clock grid
proc measure::inl {pairs} {
    variable lsb_ps
    variable period_ps
    if {[llength $pairs] < 2} {
        error "INL needs at least two codes"
    }
    set deviations {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "not a code and a phase: '$pair'"
        }
        lassign $pair code phase
        check_codes [list $code]
        if {![string is double -strict $phase]} {
            error "not a phase: '$phase'"
        }
        lappend deviations [expr {$phase - $code * $lsb_ps}]
    }

    # wrap every deviation into half a period of the first
    set reference [lindex $deviations 0]
    set wrapped {}
    foreach deviation $deviations {
        set offset [expr {fmod($deviation - $reference + 1.5 * $period_ps, $period_ps) - 0.5 * $period_ps}]
        if {$offset < -0.5 * $period_ps} {
            set offset [expr {$offset + $period_ps}]
        }
        lappend wrapped $offset
    }
    set average [mean $wrapped]
    set worst 0.0
    foreach offset $wrapped {
        set lsb [expr {($offset - $average) / $lsb_ps}]
        if {abs($lsb) > abs($worst)} {
            set worst $lsb
        }
    }
    return $worst
}

# ==============================================================================
# Decision flip point
# ==============================================================================

# decisions: list of {position_lsb decision}; 1 means the clock was late
proc measure::flip_point {decisions} {
    set early {}
    set late {}
    foreach entry $decisions {
        if {[llength $entry] != 2} {
            error "not a position and a decision: '$entry'"
        }
        lassign $entry position decision
        if {![string is double -strict $position]} {
            error "not a position: '$position'"
        }
        switch -- $decision {
            0 { lappend early $position }
            1 { lappend late $position }
            default { error "not a decision: '$decision'" }
        }
    }
    if {[llength $early] == 0 || [llength $late] == 0} {
        error "the decisions never flip"
    }

    if {[mean $late] <= [mean $early]} {
        error "late decisions do not lie after early ones: the clock or the decision is inverted"
    }

    # midpoint of the last early and the first late position; where noise
    # makes them overlap, this is the middle of the span holding both
    set last_early [tcl::mathfunc::max {*}$early]
    set first_late [tcl::mathfunc::min {*}$late]
    return [expr {($last_early + $first_late) / 2.0}]
}

# ==============================================================================
# Files
# ==============================================================================

# rows of numbers, # comments and blank lines skipped
proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != $columns} {
            close $channel
            error "$path line $number: expected $columns columns, read '$line'"
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                close $channel
                error "$path line $number: not a number: '$word'"
            }
        }
        lappend rows $line
    }
    close $channel
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

package provide measure 1.0
