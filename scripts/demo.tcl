# ------------------------------------------------------------------------------
# demo.tcl : code per cycle of an acquire run, printed and plotted
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh demo.tcl RUN_FOLDER PNG"
    exit 2
}
lassign $argv folder png

set rows [measure::read_table [file join $folder codes.txt] 2]
puts "cycle  code"
foreach row $rows {
    puts [format "%5d  %4d" {*}[lmap value $row {expr {round($value)}}]]
}

# unwrapped, so a path through 255 and 0 stays one line
set record [lmap row $rows {lindex $row 1}]
set unwrapped [measure::unwrap $record]
set data [file join $folder codes_unwrapped.txt]
set channel [open $data w]
foreach row $rows code $unwrapped {
    puts $channel "[lindex $row 0] $code"
}
close $channel

set script [string map [list @PNG@ $png @DATA@ $data] {
set terminal pngcairo size 640,400 font ",10"
set output "@PNG@"
set xlabel "cycle after release (10 ns)"
set ylabel "code (unwrapped, LSB = 1.40625 deg)"
set grid
plot "@DATA@" using 1:2 with steps linewidth 2 title "code"
}]
exec gnuplot << $script
puts "wrote $png"
