# ------------------------------------------------------------------------------
# kitap_pi_array.tcl : interpolator array drawn from the kit's generators
# ------------------------------------------------------------------------------

drc off
crashbackups stop
units microns

# ==============================================================================
# Settings
# ==============================================================================

set top           kitap_pi_array
set gds_file      build/gds/kitap_pi_array.gds

set rhigh_width   0.5
set rhigh_length  29.4
set wire          0.26
set cell_pitch    8.8

# Pair transistors and resistors of a cell, from its left edge
set pair_x        {1.4 3.4 5.4 7.4}
set drop_offset   0.9

# Distances from a near channel's centre, in the direction of the row
set pair_y        6.8
set near_y        8.65
set far_y         [expr {$near_y + $rhigh_length + 0.56}]

# Beyond the resistors' far ends: the steering switches, the unit source,
# a substrate tie, then a well shared with the next row, holding a well tie
# and the pull-ups. The pull-ups' gate stubs stand 0.9 and 1.5 um out.
set switch_y      [expr {$far_y + 1.15}]
set select_y      [dict create sela [expr {$far_y + 2.05}] selb [expr {$far_y + 2.65}]]
set source_y      [expr {$far_y + 2.6}]
set ptap_y        [expr {$far_y + 4.5}]
set well_y        [expr {$far_y + 5.0}]
set ntap_y        [expr {$far_y + 5.5}]
set pullup_y      [expr {$far_y + 6.46}]
set pullup_stub   [dict create sela 0.9 selb 1.5]
set tap_y         [expr {$pullup_y + 1.85}]
set pair_pitch    [expr {2 * $tap_y}]

# Near channel lines, from the channel's centre. The drain lines keep 1.1 um
# from any other wire, because their capacitance sets the output pole.
set lines {
    ga_p  5.6    gb_p  4.8    vss  3.8    da_n  2.4    db_n  0.8
    db_p -0.8    da_p -2.4    vss -3.8    gb_n -4.8    ga_n -5.6
}

# Each pair's gate and drain line
set pair_nets {{ga_p da_n} {ga_n da_p} {gb_p db_n} {gb_n db_p}}

# Select tracks, two a segment in each column it uses. They are driven
# lines, so only their own edges ride on them.
set track_pitch   0.6
set bus_pitch     0.5
set group_pitch   7.2

# ==============================================================================
# Placement of the cells
# ==============================================================================

# Each coarse segment takes two quads, (r, c), (7-r, c), (r, 7-c) and
# (7-r, 7-c), one near the centre and one far from it, so both a linear
# gradient and most of a quadratic one cancel in its weight.
set coarse_quads {
    coarse0 {{0 0} {2 3}}
    coarse1 {{0 1} {2 2}}
    coarse2 {{1 0} {1 3}}
    coarse3 {{0 2} {3 1}}
    coarse4 {{2 0} {1 2}}
    coarse5 {{0 3} {2 1}}
    coarse6 {{1 1} {3 0}}
}

# The fine cells fill the centre, each next one opposite the last
set fine_cells {
    fine0 {3 3}    fine1 {4 4}    fine2 {4 3}    fine3 {3 4}
    fine4 {3 2}    fine5 {4 5}    fine6 {4 2}    fine7 {3 5}
}

set segments {coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
              fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7}

# ==============================================================================
# Drawing helpers
# ==============================================================================

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.26}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# A strap that ends exactly at its ends, for leaving a device's terminal
proc vstrap {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc metal {level} {
    return [lindex {- metal1 metal2 metal3 metal4 metal5 metal6} $level]
}

# One cut between two metal levels, with pads on both. A narrow via joins a
# horizontal lower wire to a vertical upper one at the tracks' pitch, and a
# turned one a vertical lower wire to a horizontal upper one.
proc via {level x y {pad 0.4}} {
    if {$pad in {narrow turned}} {
        set lower [expr {$pad eq "narrow" ? {0.18 0.13} : {0.13 0.18}}]
        set upper [expr {$pad eq "narrow" ? {0.13 0.18} : {0.18 0.13}}]
        lassign $lower dx dy
        rect [metal $level] [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        lassign $upper dx dy
        rect [metal [expr {$level + 1}]] [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        return
    }
    if {$level == 5} {
        rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    set half [expr {$pad / 2}]
    rect [metal $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect [metal [expr {$level + 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {x y from to {pad 0.4}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $pad
    }
}

# Substrate tie along a box, and a well tie
proc ptap {x1 x2 y} {
    box [snap $x1] [snap [expr {$y - 0.13}]] [snap $x2] [snap [expr {$y + 0.13}]]
    sg13g2::subconn_draw
}

# From a substrate tie strip up to the vss line above it, between the drops
proc tie_stack {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
    rect via2   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal3 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc ntap {x1 x2 y} {
    rect nsc $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.2}] [expr {$x2 + 0.07}] [expr {$y + 0.2}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.13}] [expr {$x2 + 0.05}] [expr {$y + 0.13}]
}

# A device's terminal label, in the top cell
proc pin {instance name} {
    findlabel $instance/$name
    lassign [box values] x y
    return [list [snap $x] [snap $y]]
}

# A generated device whose terminal named anchor lands on (x, y)
proc device {generator instance anchor x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $instance {*}$args
    select cell $instance
    lassign [box values] left bottom
    lassign [pin $instance $anchor] px py
    select cell $instance
    move to [snap [expr {$left + $x - $px}]] [snap [expr {$bottom + $y - $py}]]
    select clear
    return $instance
}

proc port_label {name layer x y} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# ==============================================================================
# Unit cell
# ==============================================================================

# A cell at column x0 whose near channel is at yc, drawn upwards (side 1) or
# downwards (side -1). Its resistors are drawn at length and reach the fixed
# far-end positions by straps, so the cell pitch does not follow length.
proc unit_cell {name x0 yc side length tracks} {
    global pair_x drop_offset pair_y near_y far_y switch_y select_y source_y
    global ptap_y ntap_y pullup_y pullup_stub lines pair_nets rhigh_width
    global track_ends wire

    set gate_contacts [expr {$side > 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set near_end [expr {$side > 0 ? "R2" : "R1"}]
    set far_end  [expr {$side > 0 ? "R1" : "R2"}]

    # substrate ties under the shields, between the gate drops
    foreach x $pair_x {
        foreach {net offset} $lines {
            if {$net ne "vss"} continue
            set y [expr {$yc + $offset}]
            ptap [expr {$x0 + $x + 0.5}] [expr {$x0 + $x + 1.5}] $y
            tie_stack [expr {$x0 + $x + 0.6}] $y
        }
    }

    # pairs and degeneration resistors
    foreach x $pair_x nets $pair_nets index {0 1 2 3} {
        lassign $nets gate_net drain_net
        set pair [device sg13_lv_nmos ${name}_m$index D [expr {$x0 + $x - 0.44}] \
            [expr {$yc + $side * $pair_y}] w 1 l 0.5 nf 1 viasrc 0 viagate 0 {*}$gate_contacts]
        lassign [pin $pair G] gx gy
        lassign [pin $pair D] dx dy
        lassign [pin $pair S] sx sy

        set gate_line [expr {$yc + [dict get $lines $gate_net]}]
        vstrap metal1 $gx $gy $gate_line 0.4
        stack $gx $gate_line 1 3

        set drop_x [expr {$x0 + $x - $drop_offset}]
        set drain_line [expr {$yc + [dict get $lines $drain_net]}]
        hwire metal2 $dx $drop_x $dy
        vwire metal2 $drop_x $dy $drain_line
        via 2 $drop_x $drain_line

        set resistor [device rhigh ${name}_r$index $near_end $sx [expr {$yc + $side * $near_y}] \
            w $rhigh_width l $length bar 0 guard 0 vias 0]
        vwire metal1 $sx $sy [expr {$yc + $side * $near_y}]
        lassign [pin $resistor $far_end] rx ry
        vwire metal1 $rx $ry [expr {$yc + $side * $far_y}]
    }

    # far-end straps, each pair's two resistors joined
    set head [expr {$yc + $side * $far_y}]
    set heads {}
    foreach x $pair_x { lappend heads [expr {$x0 + $x + 0.44}] }
    hwire metal1 [lindex $heads 0] [lindex $heads 1] $head 0.3
    hwire metal1 [lindex $heads 2] [lindex $heads 3] $head 0.3

    # steering switches, drains on the straps, sources on one tail line
    set outward [expr {$side > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set switch_line [expr {$yc + $side * $switch_y}]
    foreach net {sela selb} offset {2.34 6.34} index {6 7} {
        set switch [device sg13_lv_nmos ${name}_m$index D [expr {$x0 + $offset}] $switch_line \
            w 0.5 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 {*}$outward]
        lassign [pin $switch D] dx dy
        lassign [pin $switch S] sx sy
        lassign [pin $switch G] gx gy
        vwire metal1 $dx $head $dy
        via 1 $sx $sy turned
        dict set tail_ends $net $sx
        set y [expr {$yc + $side * [dict get $select_y $net]}]
        vstrap metal1 $gx $gy $y
        stack $gx $y 1 3
        dict set gates $net [list $gx $y]
    }
    hwire metal2 [dict get $tail_ends sela] [dict get $tail_ends selb] $switch_line

    # unit source, its drain down to the tail line
    set source [device sg13_lv_nmos ${name}_m5 D [expr {$x0 + 3.6}] \
        [expr {$yc + $side * $source_y}] w 1.6 l 2 nf 1 viasrc 0 viagate 0 {*}$outward]
    lassign [pin $source D] dx dy
    lassign [pin $source S] sx sy
    lassign [pin $source G] gx gy
    vwire metal2 $dx $dy $switch_line
    set tie [expr {$yc + $side * $ptap_y}]
    via 1 $sx $sy turned
    vwire metal2 $sx $sy $tie
    via 1 $sx $tie
    stack $gx $gy 1 3
    set bias_y $gy

    # pull-ups in the shared well, drains up from the straps' ends
    set pullup_line [expr {$yc + $side * $pullup_y}]
    foreach net {sela selb} riser [list [lindex $heads 0] [lindex $heads 3]] index {8 9} {
        set pullup [device sg13_lv_pmos ${name}_m$index D $riser $pullup_line \
            w 0.5 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 {*}$outward]
        lassign [pin $pullup S] sx sy
        lassign [pin $pullup G] gx gy
        set landing [expr {$pullup_line - $side * 0.45}]
        via 1 $riser $head narrow
        vwire metal2 $riser $head $landing
        vwire metal1 $riser $landing $pullup_line
        via 1 $riser $landing narrow
        vwire metal1 $sx $sy [expr {$yc + $side * $ntap_y}]
        set y [expr {$yc + $side * ($pullup_y + [dict get $pullup_stub $net])}]
        vstrap metal1 $gx $gy $y
        stack $gx $y 1 3
        dict lappend gates $net $gx $y
    }

    # stubs to the segment's tracks
    foreach net {sela selb} {
        set track [dict get $tracks $net]
        foreach {x y} [dict get $gates $net] {
            hwire metal3 $x $track $y
            via 3 $track $y narrow
            dict lappend track_ends $track $y
        }
    }
    return $bias_y
}

# Four resistors of the dummy ring, both ends tied to the far channel's tie
# by a strap beside the body, since metal over a body couples to it
proc dummy_cell {name x0 yc side} {
    global pair_x near_y far_y ptap_y rhigh_width rhigh_length
    set near_end [expr {$side > 0 ? "R2" : "R1"}]
    set near [expr {$yc + $side * $near_y}]
    set far  [expr {$yc + $side * $far_y}]
    foreach x $pair_x index {0 1 2 3} {
        set rx [expr {$x0 + $x + 0.44}]
        device rhigh ${name}_r$index $near_end $rx $near \
            w $rhigh_width l $rhigh_length bar 0 guard 0 vias 0
        hwire metal1 $rx [expr {$rx + 0.7}] $near
        vwire metal1 [expr {$rx + 0.7}] $near $far
        hwire metal1 $rx [expr {$rx + 0.7}] $far
        vwire metal1 $rx $far [expr {$yc + $side * $ptap_y}]
    }
}

# ==============================================================================
# Logic columns: select drivers and commutator drivers
# ==============================================================================

# A block of columns, each an NMOS under a PMOS with joined gates and drains,
# over a substrate tie and under a well tie. Returns the block's levels.
proc logic_block {name x_left y0 columns width {wp_max 2.4}} {
    set wn_max 4.0
    set levels [dict create]
    dict set levels input  [expr {$y0 + 1.15}]
    dict set levels a1     [expr {$y0 + 0.08 - $wn_max - 0.6}]
    dict set levels a2     [expr {[dict get $levels a1] - 0.7}]
    dict set levels vss    [expr {[dict get $levels a2] - 0.7}]
    dict set levels d1     [expr {$y0 + 2.22 + $wp_max + 0.6}]
    dict set levels d2     [expr {[dict get $levels d1] + 0.7}]
    dict set levels d3     [expr {[dict get $levels d2] + 0.7}]
    dict set levels vdd    [expr {[dict get $levels d3] + 0.7}]
    dict set levels top    [expr {[dict get $levels vdd] + 0.6}]
    dict set levels bottom [expr {[dict get $levels vss] - 0.6}]

    set index 0
    foreach column $columns {
        lassign $column wn wp source
        set x [expr {$x_left + 0.8 + 1.6 * $index}]
        dict lappend levels x $x
        set n [device sg13_lv_nmos ${name}_n$index G $x [expr {$y0 + 0.3}] \
            w $wn l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        set p [device sg13_lv_pmos ${name}_p$index G $x [expr {$y0 + 2.0}] \
            w $wp l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]

        # gates and input
        vstrap metal1 $x [expr {$y0 + 0.3}] [expr {$y0 + 2.0}]
        hwire metal1 $x [expr {$x + 0.5}] [dict get $levels input] 0.4
        stack [expr {$x + 0.5}] [dict get $levels input] 1 3

        # output from both drains
        lassign [pin $n D] dx dy
        set a1 [dict get $levels a1]
        vstrap metal1 $dx $dy $a1
        hwire metal1 $dx [expr {$x - 0.5}] $a1
        stack [expr {$x - 0.5}] $a1 1 3
        lassign [pin $p D] dx dy
        set d1 [dict get $levels d1]
        vstrap metal1 $dx $dy $d1
        hwire metal1 $dx [expr {$x - 0.5}] $d1
        stack [expr {$x - 0.5}] $d1 1 3
        vwire metal3 [expr {$x - 0.5}] $a1 $d1

        # sources
        lassign [pin $n S] sx sy
        if {$source eq "vss"} {
            vstrap metal1 $sx $sy [dict get $levels vss]
        } else {
            vstrap metal1 $sx $sy [dict get $levels a2]
            via 1 $sx [dict get $levels a2]
        }
        lassign [pin $p S] sx sy
        vstrap metal1 $sx $sy [dict get $levels vdd]
        incr index
    }

    # rails and well
    set x_right [expr {$x_left + $width}]
    ptap $x_left $x_right [dict get $levels vss]
    ntap $x_left $x_right [dict get $levels vdd]
    rect nwell [expr {$x_left - 0.4}] [expr {$y0 + 1.8}] [expr {$x_right + 0.4}] [expr {[dict get $levels vdd] + 0.6}]
    return $levels
}

# One column's output along a level to the inputs of later columns
proc column_link {levels from level targets} {
    set y [dict get $levels $level]
    set input [dict get $levels input]
    vwire metal3 [expr {$from - 0.5}] [dict get $levels d1] $y
    via 2 [expr {$from - 0.5}] $y
    hwire metal2 [expr {$from - 0.5}] [expr {[lindex $targets end] + 0.5}] $y
    foreach x $targets {
        via 2 [expr {$x + 0.5}] $y
        vwire metal3 [expr {$x + 0.5}] $y $input
    }
}

# The two select drivers of one segment, sela then selb
proc select_driver {segment x_left y0 buses} {
    global group_pitch
    if {[string match coarse* $segment]} {
        set columns {{4 4 vss} {4 4 vss}}
    } else {
        set columns {{1 2 vss} {1 2 vss}}
    }
    set levels [logic_block $segment $x_left $y0 $columns $group_pitch 4.0]
    lassign [dict get $levels x] x0 x1
    set input [dict get $levels input]
    set top [dict get $levels top]

    # sela to the second driver
    column_link $levels $x0 d2 [list $x1]

    # risers to the buses
    set risers [dict create sela [expr {$x0 - 0.5}] selb [expr {$x1 - 0.5}]]
    foreach net {sela selb} {
        set x [dict get $risers $net]
        set bus [dict get $buses $segment $net]
        vwire metal3 $x [dict get $levels d1] $top
        via 2 $x $top
        vwire metal2 $x $top $bus
        via 2 $x $bus turned
        dict lappend ::bus_ends $segment.$net $x
    }

    # select input from the edge
    set bottom [dict get $levels bottom]
    vwire metal3 [expr {$x0 + 0.5}] $input $bottom
    set ::group_levels $levels
    return [list [expr {$x0 + 0.5}] $bottom]
}

# ==============================================================================
# Drain commutator
# ==============================================================================

# Four switches in a common-centroid quad: the straight pair (neg_s) on one
# diagonal and the crossed pair (neg_n) on the other, so out_p and out_n each
# see one switch of each kind and the same wiring in either state.
proc commutator {name qx qy d_p d_n spines} {
    set devices {
        tl {-1 1  topc 1 botc 0}
        tr { 1 1  topc 1 botc 0}
        bl {-1 -1 topc 0 botc 1}
        br { 1 -1 topc 0 botc 1}
    }
    foreach {corner spec} $devices {
        lassign $spec sx sy
        set contacts [lrange $spec 2 end]
        set x [expr {$qx + $sx * 1.0}]
        set m($corner) [device sg13_lv_pmos ${name}_$corner D [expr {$x - 0.255}] \
            [expr {$qy + $sy * 5.6}] w 10 l 0.13 nf 1 {*}$contacts]
    }

    # drain plates between the two switches of each row
    foreach {left right line level spine} [list tl tr $d_p 1 [dict get $spines $d_p] \
                                                bl br $d_n -1 [dict get $spines $d_n]] {
        lassign [pin $m($left) S] lx ly
        lassign [pin $m($right) D] rx ry
        rect metal1 [expr {$lx - 0.13}] [expr {$ly - 4.5}] [expr {$rx + 0.13}] [expr {$ly + 4.5}]
        set exit [expr {$qy + $level * 12.8}]
        via 1 $qx [expr {$ly + $level * 4.0}]
        vwire metal2 $qx [expr {$ly + $level * 4.0}] $exit
        via 2 $qx $exit
        hwire metal3 $spine $qx $exit
        via 3 $spine $exit
    }

    # outputs, each joining one switch of each row
    foreach {upper lower terminal out_x} [list tl bl D [expr {$qx - 1.8}] tr br S [expr {$qx + 1.8}]] {
        lassign [pin $m($upper) $terminal] ux uy
        lassign [pin $m($lower) $terminal] lx ly
        vwire metal1 $ux $uy $ly
        hwire metal1 $ux $out_x $qy
        stack $out_x $qy 1 4
    }

    # gates: straight pair to the right line, crossed pair to the left one
    set gates [list tl 11.6 [expr {$qx + 2.5}] tr 12.2 [expr {$qx - 2.5}] \
                    bl -11.6 [expr {$qx - 2.5}] br -12.2 [expr {$qx + 2.5}]]
    foreach {corner level line_x} $gates {
        lassign [pin $m($corner) G] gx gy
        set y [expr {$qy + $level}]
        vwire metal2 $gx $gy $y
        via 2 $gx $y
        hwire metal3 $gx $line_x $y
        via 3 $line_x $y
    }
    vwire metal4 [expr {$qx + 2.5}] [expr {$qy + 11.6}] [expr {$qy - 12.2}]
    vwire metal4 [expr {$qx - 2.5}] [expr {$qy + 12.2}] [expr {$qy - 11.6}]
}

# Local drivers beside a quad: neg to neg_n, then neg_n to neg_s
proc commutator_driver {name qx qy rails} {
    set columns {{0.5 1 vss} {0.5 1 vss}}
    set x_left [expr {$qx + 3.8}]
    set levels [logic_block $name $x_left $qy $columns 3.6]
    lassign [dict get $levels x] x0 x1
    set input [dict get $levels input]

    # neg_n to the second inverter and across the quad to its left line
    column_link $levels $x0 d2 [list $x1]
    set y [expr {$qy - 0.5}]
    stack [expr {$x0 - 0.5}] $y 3 5
    hwire metal5 [expr {$qx - 2.5}] [expr {$x0 - 0.5}] $y
    via 4 [expr {$qx - 2.5}] $y

    # neg_s to the quad's right line
    set y [expr {$qy + 1.15}]
    via 3 [expr {$x1 - 0.5}] $y turned
    hwire metal4 [expr {$qx + 2.5}] [expr {$x1 - 0.5}] $y

    # rails out to the supply lines
    lassign $rails vss_x vdd_x
    set x_right [expr {$x_left + 3.6}]
    hwire metal1 $x_right [expr {$vdd_x + 0.3}] [dict get $levels vss]
    hwire metal1 $x_right [expr {$vdd_x + 0.3}] [dict get $levels vdd]
    stack $vss_x [dict get $levels vss] 1 4
    stack $vdd_x [dict get $levels vdd] 1 4

    set bottom [dict get $levels bottom]
    vwire metal3 [expr {$x0 + 0.5}] $input $bottom
    return [list [expr {$x0 + 0.5}] $bottom]
}

# ==============================================================================
# Top cell
# ==============================================================================

load $top
select top cell
set track_ends [dict create]
set bus_ends [dict create]

set x_origin 0.0
set y_origin 0.0
proc column_x {column} {
    global x_origin cell_pitch
    return [expr {$x_origin + $column * $cell_pitch}]
}
proc channel_y {pair} {
    global y_origin pair_pitch
    return [expr {$y_origin + $pair * $pair_pitch}]
}

# grid of segments
foreach {segment quads} $coarse_quads {
    foreach quad $quads {
        lassign $quad r c
        foreach row [list $r [expr {7 - $r}]] {
            foreach column [list $c [expr {7 - $c}]] {
                set grid($row,$column) $segment
            }
        }
    }
}
foreach {segment place} $fine_cells {
    set grid([lindex $place 0],[lindex $place 1]) $segment
}

# select tracks: one pair a segment in each column it uses
set bus_top [expr {[channel_y -1] + 5.0}]
set buses [dict create]
set index 0
foreach segment $segments {
    foreach net {sela selb} {
        dict set buses $segment $net [expr {$bus_top - $bus_pitch * $index}]
        incr index
    }
}
for {set column 0} {$column < 8} {incr column} {
    set used 0
    for {set row 0} {$row < 8} {incr row} {
        set segment $grid($row,$column)
        if {[info exists tracks($column,$segment)]} continue
        foreach net {sela selb} {
            set x [expr {[column_x $column] + 0.5 + $track_pitch * $used}]
            dict set tracks($column,$segment) $net $x
            set track_bus($x) [dict get $buses $segment $net]
            dict lappend bus_ends $segment.$net $x
            incr used
        }
    }
}

# unit cells
set vbn_lines {}
for {set row 0} {$row < 8} {incr row} {
    set side [expr {$row % 2 ? 1 : -1}]
    set yc [channel_y [expr {$row / 2}]]
    for {set column 0} {$column < 8} {incr column} {
        set segment $grid($row,$column)
        set length $rhigh_length
        set gate_y [unit_cell cell_${row}_$column [column_x $column] $yc $side $length \
            $tracks($column,$segment)]
    }
    lappend vbn_lines $gate_y
}

# dummy ring
for {set row -1} {$row <= 8} {incr row} {
    set side [expr {$row % 2 ? 1 : -1}]
    set yc [channel_y [expr {int(floor($row / 2.0))}]]
    for {set column -1} {$column <= 8} {incr column} {
        if {$row >= 0 && $row < 8 && $column >= 0 && $column < 8} continue
        dummy_cell dummy_[expr {$row + 1}]_[expr {$column + 1}] [column_x $column] $yc $side
    }
}

# ==============================================================================
# Channels, ties and bias
# ==============================================================================

set array_left  [column_x 0]
set array_right [column_x 8]
set ring_left   [column_x -1]
set ring_right  [column_x 9]
set vss_x       [expr {$ring_left - 0.4}]
set vbn_x       [expr {$ring_left - 1.0}]
set spine_x0    [expr {$ring_right + 1.5}]

# Drain spines stand 2.5 um apart, for the same reason as the drain lines
set spine_nets {ga_p ga_n gb_p gb_n da_p da_n db_p db_n}
set spine_offsets {0 1.2 2.4 3.6 6.6 9.1 11.6 14.1}
set spines [dict create]
foreach net $spine_nets offset $spine_offsets {
    dict set spines $net [expr {$spine_x0 + $offset}]
}
set spine_end [expr {$spine_x0 + [lindex $spine_offsets end]}]

# near channel lines to their spines, shields to the tie line
for {set pair 0} {$pair < 4} {incr pair} {
    set yc [channel_y $pair]
    foreach {net offset} $lines {
        set y [expr {$yc + $offset}]
        if {$net eq "vss"} {
            hwire metal3 $vss_x $array_right $y
            via 3 $vss_x $y narrow
        } else {
            set x [dict get $spines $net]
            hwire metal3 [expr {$array_left + 0.2}] $x $y
            via 3 $x $y narrow
        }
    }
}

# Far channels: a substrate tie line on each side of a shared well, which
# holds a well tie line on each side. The well tie lines run out to vdd.
set vdd_x [expr {$ring_left - 1.6}]
set ptap_lines {}
set ntap_lines {}
for {set pair -1} {$pair < 4} {incr pair} {
    set boundary [expr {[channel_y $pair] + $tap_y}]
    foreach side {-1 1} {
        set y [expr {$boundary + $side * ($tap_y - $ptap_y)}]
        ptap [expr {$vss_x - 0.3}] $ring_right $y
        stack $vss_x $y 1 4
        lappend ptap_lines $y
        set y [expr {$boundary + $side * ($tap_y - $ntap_y)}]
        ntap [expr {$vdd_x - 0.3}] $ring_right $y
        stack $vdd_x $y 1 4
        lappend ntap_lines $y
    }
    rect nwell [expr {$vdd_x - 0.8}] [expr {$boundary - $tap_y + $well_y}] \
        [expr {$ring_right + 0.5}] [expr {$boundary + $tap_y - $well_y}]
}

# bias lines of the unit sources
foreach y $vbn_lines {
    hwire metal3 $vbn_x $array_right $y
    via 3 $vbn_x $y narrow
}

# select tracks down to their buses
foreach x [lsort -real [dict keys $track_ends]] {
    set highest [tcl::mathfunc::max {*}[dict get $track_ends $x]]
    vwire metal4 $x $highest $track_bus($x) $wire
    via 3 $x $track_bus($x) narrow
}

# ==============================================================================
# Select drivers along the lower edge
# ==============================================================================

set group_top [expr {$bus_top - $bus_pitch * 30}]
set group_y0 [expr {$group_top - 5.82 - 4.0 - 0.6}]
set group_left [expr {$ring_left - 10.0}]
set index 0
foreach segment $segments {
    set x [expr {$group_left + $group_pitch * $index}]
    set select_pin($segment) [select_driver $segment $x $group_y0 $buses]
    incr index
}
set group_right [expr {$group_left + $group_pitch * 15}]

foreach segment $segments {
    foreach net {sela selb} {
        set xs [dict get $bus_ends $segment.$net]
        hwire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] \
            [dict get $buses $segment $net]
    }
}

# ==============================================================================
# Commutators, neutralisation and loads
# ==============================================================================

set y_middle [expr {([channel_y 0] + [channel_y 3]) / 2}]
set quad_x [expr {$spine_end + 13.4}]
set quad_a [expr {$y_middle + 15}]
set quad_b [expr {$y_middle - 15}]
set right_vss [expr {$quad_x + 8.0}]
set right_vdd [expr {$quad_x + 8.6}]

commutator sign_a $quad_x $quad_a da_p da_n $spines
commutator sign_b $quad_x $quad_b db_p db_n $spines
set neg_pin(a) [commutator_driver driver_a $quad_x $quad_a [list $right_vss $right_vdd]]
set neg_pin(b) [commutator_driver driver_b $quad_x $quad_b [list $right_vss $right_vdd]]

# Well ties of the quads, above, between and below them
rect nwell [expr {$quad_x - 2.4}] [expr {$quad_b - 14.6}] [expr {$quad_x + 2.4}] [expr {$quad_a + 14.6}]
foreach y [list [expr {$quad_a + 14}] $y_middle [expr {$quad_b - 14}]] {
    ntap [expr {$quad_x - 2.0}] [expr {$quad_x + 2.0}] $y
    hwire metal1 [expr {$quad_x + 2.0}] [expr {$right_vdd + 0.3}] $y
    stack $right_vdd $y 1 4
}

# neutralisation, gate line on the top plate
set cap_x [expr {$spine_end + 4.9}]
set caps {ga_p da_p ga_n da_n gb_p db_p gb_n db_n}
set index 0
foreach {gate drain} $caps {
    set y [expr {$y_middle + 33 + 7.5 * $index}]
    device cap_cmim cap_$index C2 [expr {$cap_x + 2.515}] $y w 4.83 l 4.83
    set gate_x [dict get $spines $gate]
    set drain_x [dict get $spines $drain]
    hwire metal5 $drain_x [expr {$cap_x - 2.8}] [expr {$y - 2.0}]
    via 4 $drain_x [expr {$y - 2.0}]
    hwire metal6 $gate_x $cap_x [expr {$y + 1.2}] 1.64
    via 5 $gate_x [expr {$y + 1.2}]
    via 4 $gate_x [expr {$y + 1.2}]
    incr index
}

# loads between dummy strips, vdd at their lower ends
set load_top [expr {$quad_b - 16}]
set load_names {dummy_load_0 out_p out_n dummy_load_1}
set load_bottom {}
foreach name $load_names offset {-9 -3 3 9} {
    set x [expr {$quad_x + $offset}]
    set load [device rppd load_$name R1 $x $load_top w 4 l 20 bar 0 guard 0]
    lassign [pin $load R2] bx by
    lappend load_bottom $by
    if {[string match dummy* $name]} {
        vwire metal2 $x $load_top $by
    }
}
set y [lindex $load_bottom 0]
hwire metal2 [expr {$quad_x - 9}] $right_vdd $y
stack $right_vdd $y 2 4

# summing lines from the quads to the loads
foreach x [list [expr {$quad_x - 1.8}] [expr {$quad_x + 1.8}]] {
    vwire metal4 $x $quad_a $load_top
    stack $x $load_top 2 4
}

# ==============================================================================
# Supplies
# ==============================================================================

set vss_rail [dict get $group_levels vss]
set vdd_rail [dict get $group_levels vdd]
set top_tap [tcl::mathfunc::max {*}$ptap_lines]
set quad_ties [expr {$quad_a + 14}]

# rails of the select drivers on to the supply lines at the right
ptap $group_right [expr {$right_vdd + 0.5}] $vss_rail
ntap $group_right [expr {$right_vdd + 0.5}] $vdd_rail
rect nwell $group_right [expr {$vdd_rail - 1.0}] [expr {$right_vdd + 1.0}] [expr {$vdd_rail + 0.6}]

stack $vss_x $vss_rail 1 4
vwire metal4 $vss_x $vss_rail $top_tap
stack $vdd_x $vdd_rail 1 4
vwire metal4 $vdd_x $vdd_rail [tcl::mathfunc::max {*}$ntap_lines]
stack $right_vss $vss_rail 1 4
vwire metal4 $right_vss $vss_rail $quad_ties
stack $right_vdd $vdd_rail 1 4
vwire metal4 $right_vdd $vdd_rail $quad_ties

# bias and channel spines
vwire metal4 $vbn_x [tcl::mathfunc::min {*}$vbn_lines] [tcl::mathfunc::max {*}$vbn_lines]
foreach net $spine_nets {
    vwire metal4 [dict get $spines $net] [expr {[channel_y 0] - 6.5}] [expr {[channel_y 3] + 6.5}]
}

# ports
set label_y [expr {[channel_y 3] + 6.0}]
foreach net {ga_p ga_n gb_p gb_n} {
    port_label $net metal4 [dict get $spines $net] $label_y
}
port_label vbn metal4 $vbn_x $label_y
port_label vss metal4 $vss_x $label_y
port_label vdd metal4 $right_vdd [expr {$vdd_rail + 3.0}]
port_label out_p metal4 [expr {$quad_x - 1.8}] [expr {$load_top + 2.0}]
port_label out_n metal4 [expr {$quad_x + 1.8}] [expr {$load_top + 2.0}]
port_label neg_a metal3 {*}$neg_pin(a)
port_label neg_b metal3 {*}$neg_pin(b)
foreach segment $segments {
    regexp {([a-z]+)([0-9])} $segment - kind number
    port_label ${kind}_select$number metal3 {*}$select_pin($segment)
}

select top cell
gds write $gds_file
quit -noprompt
