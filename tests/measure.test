# ------------------------------------------------------------------------------
# measure.test : circular code and phase measurements
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

# a record stepping from start by step a cycle until it reaches stop, then held
proc ramp {start stop step cycles {dither 0}} {
    set record {}
    set code $start
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        if {$code == $stop && $dither && $cycle % 2} {
            lappend record [expr {($stop + $dither + 256) % 256}]
        } else {
            lappend record $code
        }
        if {$code != $stop} {
            set code [expr {($code + $step + 256) % 256}]
        }
    }
    return $record
}

# ==============================================================================
# Circular arithmetic
# ==============================================================================

test wrap-1 {differences wrap into -128 to 127} -body {
    list [measure::wrap 200] [measure::wrap -200] [measure::wrap 128] [measure::wrap 127] [measure::wrap -128]
} -result {-56.0 56.0 -128.0 127.0 -128.0}

test wrap-2 {unwrap keeps a record continuous across 255} -body {
    measure::unwrap {254 255 0 1}
} -result {254.0 255.0 256.0 257.0}

test mean-1 {255 and 0 dither averages to 255.5, not 127.5} -body {
    measure::circular_mean {255 0 255 0 255 0}
} -result 255.5

test distance-1 {distance is symmetric and circular} -body {
    list [measure::distance 230 34] [measure::distance 34 230] [measure::distance 10 20]
} -result {60.0 60.0 10.0}

# ==============================================================================
# Acquisition
# ==============================================================================

test acquire-1 {known lock: 100 down to 4 at 2 LSB a cycle} -body {
    set result [measure::acquisition [ramp 100 4 -2 160 1]]
    list [dict get $result lock_cycles] [dict get $result start_distance_lsb] [dict get $result locked]
} -result {47 95.5 1}

test acquire-2 {a twice faster loop locks in half the cycles} -body {
    dict get [measure::acquisition [ramp 100 4 -4 160 1]] lock_cycles
} -result 24

test acquire-3 {255 and 0 dither reads locked at 255.5} -body {
    set result [measure::acquisition [ramp 151 255 2 160 1]]
    list [dict get $result final_code] [dict get $result locked]
} -result {255.5 1}

test acquire-4 {a start 60 codes across the wrap is 60 away} -body {
    dict get [measure::acquisition [ramp 230 34 2 160]] start_distance_lsb
} -result 60.0

test acquire-5 {a frozen loop is not locked} -body {
    dict get [measure::acquisition [lrepeat 160 77]] locked
} -result 0

test acquire-6 {a loop still moving at the end is not locked} -body {
    dict get [measure::acquisition [ramp 0 200 1 160]] locked
} -result 0

test acquire-7 {lock in the last 32 cycles is not locked} -body {
    dict get [measure::acquisition [ramp 0 140 1 160]] locked
} -result 0

test acquire-8 {a short record fails} -body {
    measure::acquisition [ramp 100 4 -2 40]
} -returnCodes error -match glob -result {*fewer than 64*}

test acquire-9 {a code out of range fails} -body {
    measure::acquisition [concat [ramp 100 4 -2 100] 300]
} -returnCodes error -match glob -result {not a code*}

# ==============================================================================
# Tracking
# ==============================================================================

test tracking-1 {8.1 ns with c0 = 60 is no error} -body {
    # 8100 / 39.0625 = 207.36 codes, so the loop locks at 60 + 207.36 - 256
    near [measure::tracking_error 11.36 60 8100] 0.0
} -result 1

test tracking-2 {a reversed delay shows twice the delay} -body {
    near [measure::tracking_error [expr {60 - 33.28}] 60 1300] -66.56
} -result 1

test tracking-3 {the worst error is picked in either order} -body {
    set zero [list 0 60 [lrepeat 64 60]]
    set small [list 1300 90 [lrepeat 64 [expr {60 + 33.28 + 1.0}]]]
    set large [list 4600 180 [lrepeat 64 [expr {60 + 117.76 - 2.5}]]]
    list [near [dict get [measure::tracking [list $zero $small $large]] phase_error_lsb] 2.5] \
         [near [dict get [measure::tracking [list $zero $large $small]] phase_error_lsb] 2.5]
} -result {1 1}

test tracking-4 {the farthest start is picked in either order} -body {
    set zero [list 0 55 [lrepeat 64 60]]
    set near_start [list 1300 95 [lrepeat 64 93.28]]
    set far_start [list 4600 169.76 [lrepeat 64 177.76]]
    list [near [dict get [measure::tracking [list $zero $near_start $far_start]] start_distance_lsb] 8.0] \
         [near [dict get [measure::tracking [list $zero $far_start $near_start]] start_distance_lsb] 8.0]
} -result {1 1}

test tracking-5 {the average begins 8 cycles after the fine steps} -body {
    set coarse {200 202 204 206 208 210 208 206 204 206}
    set record [concat $coarse [lrepeat 8 100] [lrepeat 32 60]]
    dict get [measure::tracking [list [list 0 60 $record] [list 1300 93 [lrepeat 64 93.28]]]] zero_code
} -result 60.0

test tracking-7 {a run too short for its window fails} -body {
    set coarse {200 202 204 206 208 210 208 206 204 206}
    set record [concat $coarse [lrepeat 39 60]]
    measure::tracking [list [list 0 60 $record] [list 1300 93 [lrepeat 64 93.28]]]
} -returnCodes error -match glob -result {*fewer than 50 (fine steps from cycle 10)*}

test fine-1 {fine steps begin at the first change that is not 2 LSB} -body {
    list [measure::fine_start {40 42 44 42 40 41 41 42}] [measure::fine_start {40 38 36 38 39}]
} -result {5 4}

test fine-2 {a 2 LSB step across the wrap is still coarse} -body {
    measure::fine_start {254 0 2 0 254 255}
} -result 5

test fine-3 {a record of coarse steps only fails} -body {
    measure::fine_start {40 42 44 42 40 38}
} -returnCodes error -match glob -result {*never leaves*}

test tracking-6 {a first run with a delay fails} -body {
    measure::tracking [list [list 1300 93 [lrepeat 64 93]] [list 0 60 [lrepeat 64 60]]]
} -returnCodes error -match glob -result {*not zero*}

# ==============================================================================
# Interpolator linearity
# ==============================================================================

proc phases {bow_lsb {offset_ps 9000.0}} {
    set pairs {}
    for {set code 0} {$code < 256} {incr code 8} {
        set phase [expr {$offset_ps + $code * 39.0625
                         + $bow_lsb * 39.0625 * sin(2.0 * acos(-1) * $code / 256.0)}]
        lappend pairs [list $code [expr {fmod($phase, 10000.0)}]]
    }
    return $pairs
}

test inl-1 {a known bow of 1.5 LSB reads 1.5 across the period wrap} -body {
    near [expr {abs([measure::inl [phases 1.5]])}] 1.5
} -result 1

test inl-2 {an ideal interpolator reads zero at any offset} -body {
    list [near [measure::inl [phases 0.0 0.0]] 0.0] [near [measure::inl [phases 0.0 9999.0]] 0.0]
} -result {1 1}

test inl-3 {the largest deviation is picked in either order} -body {
    set up {}
    set down {}
    for {set code 0} {$code < 256} {incr code 8} {
        set plus [expr {$code == 8 ? 2.0 : ($code == 16 ? -3.0 : 0.0)}]
        set minus [expr {$code == 8 ? -3.0 : ($code == 16 ? 2.0 : 0.0)}]
        lappend up [list $code [expr {$code * 39.0625 + $plus * 39.0625}]]
        lappend down [list $code [expr {$code * 39.0625 + $minus * 39.0625}]]
    }
    list [near [measure::inl $up] -2.96875] [near [measure::inl $down] -2.96875]
} -result {1 1}

test inl-4 {a phase that is no number fails} -body {
    measure::inl {{0 12.5} {8 abc}}
} -returnCodes error -match glob -result {not a phase*}

# ==============================================================================
# Decision flip point
# ==============================================================================

proc decisions {flip {late_value 1}} {
    set entries {}
    for {set step -8} {$step <= 8} {incr step} {
        set position [expr {$step * 0.5}]
        lappend entries [list $position [expr {$position > $flip ? $late_value : 1 - $late_value}]]
    }
    return $entries
}

test flip-1 {a flip at 0.3 LSB reads 0.25, midway between the samples} -body {
    measure::flip_point [decisions 0.3]
} -result 0.25

test flip-2 {a flip at -1.7 reads -1.75} -body {
    measure::flip_point [decisions -1.7]
} -result -1.75

test flip-3 {inverted decisions fail} -body {
    measure::flip_point [decisions 0.3 0]
} -returnCodes error -match glob -result {*inverted*}

test flip-4 {decisions that never flip fail} -body {
    measure::flip_point {{-1 1} {0 1} {1 1}}
} -returnCodes error -result {the decisions never flip}

test flip-5 {a garbled decision fails} -body {
    measure::flip_point {{-1 0} {0 x} {1 1}}
} -returnCodes error -match glob -result {not a decision*}

# ==============================================================================
# Files
# ==============================================================================

set folder [makeDirectory records]

test table-1 {a missing file fails} -body {
    measure::read_table [file join $folder none.txt] 2
} -returnCodes error -match glob -result {cannot read*}

test table-2 {a garbled line fails} -body {
    set path [makeFile "0 12\n1 zz\n" garbled.txt $folder]
    measure::read_table $path 2
} -returnCodes error -match glob -result {*line 2: not a number*}

test table-3 {a short line fails} -body {
    set path [makeFile "0 12\n1\n" short.txt $folder]
    measure::read_table $path 2
} -returnCodes error -match glob -result {*line 2: expected 2 columns*}

test table-4 {an empty file fails} -body {
    set path [makeFile "# nothing\n" empty.txt $folder]
    measure::read_table $path 2
} -returnCodes error -match glob -result {*holds no rows*}

test figures-1 {figures.tcl prints the acquisition figures of a record} -body {
    set lines {}
    set cycle 0
    foreach code [ramp 100 4 -2 160 1] {
        lappend lines "$cycle $code"
        incr cycle
    }
    makeFile [join $lines \n] codes.txt $folder
    exec tclsh [file join $root scripts figures.tcl] acquire $folder
} -match glob -result {lock_cycles = 47*start_distance_lsb = 95.5*locked = 1*}

test figures-2 {figures.tcl fails on a missing record} -body {
    exec tclsh [file join $root scripts figures.tcl] tracking [file join $folder none]
} -returnCodes error -match glob -result {*cannot read*}

removeDirectory records
cleanupTests
