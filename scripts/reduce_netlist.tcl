# ------------------------------------------------------------------------------
# reduce_netlist.tcl : extracted netlist without resistor-body nodes, and with
# its smallest couplings grounded
# ------------------------------------------------------------------------------

# Magic extracts each resistor body as a node of its own, joined to no device
# and held only by capacitors. The kit's rhigh and rppd models already carry
# the body's capacitance to the substrate, and a few hundred such floating
# nodes slowed an interpolator transient about sevenfold, so every capacitor that
# touches a node without a device terminal or a port is dropped.
#
# The dummy resistors, both ends on one rail, carry nothing, but each adds
# its model's internal nodes, some 730 equations for the 146 of them. They
# are dropped, as LVS drops shorted dummies.
#
# Couplings under 0.1 fF between two nets other than vss and vdd, some 3,800
# of them and under 2 % of the wiring, filled in the circuit matrix, and an
# interpolator run spent 150 s factoring it against 46 s with them grounded.
# Each is therefore replaced by its value from both of its nets to vss, and
# each net's capacitors to vss are summed into one.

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
    puts stderr "usage: tclsh reduce_netlist.tcl EXTRACTED.spice OUT.spice"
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
    puts stderr "reduce_netlist: expected one subcircuit in $source, found $subckt"
    exit 1
}

proc add_to_vss {node farad} {
    global to_vss
    if {[dict exists $to_vss $node]} {
        set farad [expr {[dict get $to_vss $node] + $farad}]
    }
    dict set to_vss $node $farad
}

# Write all but the capacitors on floating nodes, with the small couplings
# and the capacitors to vss gathered into one capacitor to vss a net
set output [open $target w]
puts $output "* written by scripts/reduce_netlist.tcl from $source"
set kept 0
set written 0
set dummies 0
set dropped 0
set grounded 0
set kept_farad 0.0
set dropped_farad 0.0
set to_vss [dict create]
set rails {vss vdd}
set smallest 0.1e-15
set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9}
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[string match -nocase rfloat* [lindex $fields 0]] && ![dict exists $held [lindex $fields 1]]} {
        continue
    }
    if {[string equal -nocase [string index [lindex $fields 0] 0] x]} {
        set nodes [terminals $fields]
        set model [lindex $fields [expr {[llength $nodes] + 1}]]
        if {$model in {rhigh rppd} && [lindex $nodes 0] eq [lindex $nodes 1]
            && [lindex $nodes 0] in $rails} {
            incr dummies
            continue
        }
    }
    if {[string equal -nocase [string index [lindex $fields 0] 0] c]} {
        lassign $fields name a b value
        if {[llength $fields] != 4
            || ![regexp {^([-+0-9.eE]+)([afpn]?)$} $value - number unit]
            || ![string is double -strict $number]} {
            puts stderr "reduce_netlist: unread capacitor: $line"
            exit 1
        }
        set farad [expr {$number * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
        if {!([dict exists $held $a] && [dict exists $held $b])} {
            incr dropped
            set dropped_farad [expr {$dropped_farad + $farad}]
            continue
        }
        incr kept
        set kept_farad [expr {$kept_farad + $farad}]
        if {$b eq "vss" && $a ni $rails} {
            add_to_vss $a $farad
            continue
        }
        if {$a eq "vss" && $b ni $rails} {
            add_to_vss $b $farad
            continue
        }
        if {$a ni $rails && $b ni $rails && $farad < $smallest} {
            incr grounded
            foreach node [list $a $b] {
                add_to_vss $node $farad
            }
            continue
        }
        incr written
    }
    if {[string match -nocase .ends* $line]} {
        set index 0
        foreach node [lsort [dict keys $to_vss]] {
            puts $output [format "Cvss%d %s vss %.6g" $index $node [dict get $to_vss $node]]
            incr index
            incr written
        }
    }
    puts $output $line
}
close $output

puts [format "reduce_netlist: kept %d capacitors (%.1f fF), %d of them couplings under %g fF now to vss, written as %d; dropped %d on floating nodes (%.1f fF) and %d dummy resistors" \
    $kept [expr {$kept_farad * 1e15}] $grounded [expr {$smallest * 1e15}] $written $dropped [expr {$dropped_farad * 1e15}] $dummies]
