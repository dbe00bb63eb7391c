# ------------------------------------------------------------------------------
# drop_bodies.tcl : extracted netlist without resistor-body nodes
# ------------------------------------------------------------------------------

# Magic extracts each resistor body as a node of its own, joined to no device
# and held only by capacitors. The kit's rhigh and rppd models already carry
# the body's capacitance to the substrate, and a few hundred such floating
# nodes slowed an interpolator transient about sevenfold, so every capacitor that
# touches a node without a device terminal or a port is dropped.

proc read_lines {path} {
    set file [open $path]
    set lines {}
    foreach line [split [read $file] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $file
    return $lines
}

proc terminals {fields} {
    set nodes {}
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] >= 0} break
        lappend nodes $field
    }
    return [lrange $nodes 0 end-1]
}

lassign $argv source target
if {$source eq "" || $target eq ""} {
    puts stderr "usage: tclsh drop_bodies.tcl EXTRACTED.spice OUT.spice"
    exit 2
}
set lines [read_lines $source]

# Nodes that a device or a port holds. signoff ties each floating node to
# ground through an Rfloat of 1e15 Ohm, which holds nothing.
set held [dict create 0 1]
set subckt 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    set kind [string tolower [string index [lindex $fields 0] 0]]
    if {[string equal -nocase [lindex $fields 0] .subckt]} {
        incr subckt
        foreach port [lrange $fields 2 end] { dict set held $port 1 }
    } elseif {$kind in {x m q d} || ($kind eq "r" && ![string match -nocase rfloat* [lindex $fields 0]])} {
        foreach node [terminals $fields] { dict set held $node 1 }
    }
}
if {$subckt != 1} {
    puts stderr "drop_bodies: expected one subcircuit in $source, found $subckt"
    exit 1
}

# write all but the capacitors on floating nodes
set output [open $target w]
puts $output "* written by scripts/drop_bodies.tcl from $source"
set kept 0
set dropped 0
set kept_farad 0.0
set dropped_farad 0.0
set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9}
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[string match -nocase rfloat* [lindex $fields 0]] && ![dict exists $held [lindex $fields 1]]} {
        continue
    }
    if {[string equal -nocase [string index [lindex $fields 0] 0] c]} {
        lassign $fields name a b value
        if {![regexp {^([-+0-9.eE]+)([afpn]?)} $value - number unit]} {
            puts stderr "drop_bodies: unread capacitor: $line"
            exit 1
        }
        set farad [expr {$number * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
        if {[dict exists $held $a] && [dict exists $held $b]} {
            incr kept
            set kept_farad [expr {$kept_farad + $farad}]
        } else {
            incr dropped
            set dropped_farad [expr {$dropped_farad + $farad}]
            continue
        }
    }
    puts $output $line
}
close $output

puts [format "drop_bodies: kept %d capacitors (%.1f fF), dropped %d (%.1f fF)" \
    $kept [expr {$kept_farad * 1e15}] $dropped [expr {$dropped_farad * 1e15}]]
