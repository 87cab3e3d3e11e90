# run from the repository root, with CELL naming a DDCC netlist in build/xschem (default ddcc):
# CELL=ddcc magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ddcc.tcl

set cell [expr {[info exists env(CELL)] ? $env(CELL) : "ddcc"}]
set out build/layout
file mkdir $out
drc off
load ${cell}_build -silent
box values 0 0 0 0

# sizes from the cell's own netlist

proc read_sizes {path} {
    global size
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        if {![regexp -nocase {^x(\S+)} $line -> name]} {
            continue
        }
        set name [string tolower $name]
        foreach word [lrange $line 1 end] {
            if {[regexp {^(w|l|ng)=([0-9.]+)u?$} $word -> key value]} {
                set size($name,$key) $value
            }
        }
    }
}

proc size {name key} {
    global size
    if {![info exists size($name,$key)]} {
        error "the netlist gives no $key for $name"
    }
    return $size($name,$key)
}

read_sizes build/xschem/$cell.spice

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {n x y} {
    set lower [lindex {m1 m2 m3 m4 m5} [expr {$n - 1}]]
    set upper [lindex {m2 m3 m4 m5 m6} [expr {$n - 1}]]
    if {$n == 5} {
        rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$n [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# tie ring with contacts and metal 1
proc ring {x1 y1 x2 y2 diff cont width} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                           $x1 [expr {$y2 - $width}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $width}] $y2 \
                           [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        set h [expr {($width - 0.3) / 2}]
        rect $cont [expr {$a + $h}] [expr {$b + $h}] [expr {$c - $h}] [expr {$d - $h}]
        set h [expr {($width - 0.4) / 2}]
        rect m1 [expr {$a + $h}] [expr {$b + $h}] [expr {$c - $h}] [expr {$d - $h}]
    }
}

# Single-finger transistor with its lower left corner at x y. Devices with
# more fingers are drawn as parallel instances, which LVS merges.
proc mos {name type w l x y} {
    global bbox
    box position [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 \
        guard 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    set bbox($name) [box values]
    select clear
    return [expr {[lindex $bbox($name) 2] + ($type eq "pmos" ? 0.4 : 1.0)}]
}

# instances of a schematic device, one for each finger
proc device {name type {count {}}} {
    global spec finger
    if {$count eq {}} {
        set count [size $name ng]
    }
    set w [expr {[size $name w] / $count}]
    if {abs($w * 200 - round($w * 200)) > 1e-6} {
        error "$name: a finger of [size $name w] um in $count is off the 5 nm grid"
    }
    set finger($name) {}
    for {set i 0} {$i < $count} {incr i} {
        set instance x$name[string index abcdefghijklmnopqrstuvwxyz $i]
        lappend finger($name) $instance
        set spec($instance) [list $type $w [size $name l]]
    }
    return $finger($name)
}

proc pins {name pin} {
    global finger
    set list {}
    foreach instance $finger($name) {
        lappend list [list $instance $pin]
    }
    return $list
}

# Fingers of matched devices in common-centroid order. The first half takes
# the devices' fingers in turn and the second half mirrors it, so each device
# has its centroid in the middle of the group, whatever its share of fingers.
# Devices of one finger each lie side by side.
proc interleave {args} {
    global finger
    set single 1
    set even 1
    foreach name $args {
        set count [llength $finger($name)]
        set single [expr {$single && $count == 1}]
        set even [expr {$even && $count % 2 == 0}]
    }
    if {$single} {
        set order {}
        foreach name $args {
            lappend order {*}$finger($name)
        }
        return $order
    }
    if {!$even} {
        error "interleave: $args need an even finger count each"
    }

    set first {}
    set placed 1
    for {set i 0} {$placed} {incr i} {
        set placed 0
        foreach name $args {
            if {$i < [llength $finger($name)] / 2} {
                lappend first [list $name $i]
                set placed 1
            }
        }
    }
    set order {}
    foreach item $first {
        lappend order [lindex $finger([lindex $item 0]) [lindex $item 1]]
    }
    foreach item [lreverse $first] {
        lassign $item name i
        lappend order [lindex $finger($name) [expr {[llength $finger($name)] - 1 - $i}]]
    }
    return $order
}

# A dummy has the width of the device beside it. Long devices get 8 um
# dummies, because only the edges next to the end finger need matching.
set dummies {}
proc dummy_beside {instance} {
    global spec dummies
    lassign $spec($instance) type w l
    set name xd[expr {[llength $dummies] + 1}]
    set spec($name) [list $type $w [expr {min($l, 8.0)}]]
    lappend dummies $name
    return $name
}

proc with_dummies {names} {
    return [list [dummy_beside [lindex $names 0]] {*}$names [dummy_beside [lindex $names end]]]
}

proc row {names x y} {
    global spec
    foreach name $names {
        lassign $spec($name) type w l
        set x [mos $name $type $w $l $x $y]
    }
    return $x
}

proc row_height {names} {
    global spec
    set height 0
    foreach name $names {
        set height [expr {max($height, [lindex $spec($name) 1] + 0.74)}]
    }
    return $height
}

# Serpentine rppd of fingers near 98 um. Both ends face the channel when
# the count is even, and where that is needed the count is rounded to even.
proc finger_count {length even} {
    set count [expr {($length + 0.08) / 98.48}]
    if {$even} {
        return [expr {2 * max(1, round($count / 2))}]
    }
    return [expr {max(1, round($count))}]
}

# Serpentine rppd with its first finger at x and the first end on side t or b.
# Magic counts 0.48 um for each bend and 0.2 um at each end, so the fingers
# are shortened to keep the schematic length. The snake generator draws
# relative to the caller's box and gencell reuses a cell of equal
# parameters, so a tag keeps every resistor in its own cell.
proc resistor {name length count x y side} {
    global ends reach
    set finger [expr {round(100 * ($length - 0.4 - 0.48 * ($count - 1)) / $count) / 100.0}]
    box position [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::rppd $name w 0.5 l $finger nx $count snake 1 m 1 \
        bar 0 guard 0 vias 0 tag $name
    select clear
    select cell $name
    if {$side eq "t"} {
        upsidedown
    }
    set reach($name) [box values]
    findlabel $name/R1
    set first [lrange [box values] 0 1]
    findlabel $name/R2
    lassign [box values] xe ye

    # The generator leaves a gap in the poly between the last finger and its
    # contact, so the neck is painted here.
    lassign $reach($name) x1 y1 x2 y2
    if {$ye > ($y1 + $y2) / 2} {
        rect poly [expr {$xe - 0.25}] [expr {$ye - 0.28}] [expr {$xe + 0.25}] $ye
    } else {
        rect poly [expr {$xe - 0.25}] $ye [expr {$xe + 0.25}] [expr {$ye + 0.28}]
    }
    set ends($name) [list $first [list $xe $ye]]
    select clear
    return [expr {$x2 + 1.46}]
}

# A dummy resistor is two fingers as long as those of its neighbour, both
# ends on vss.
set dummy_resistors {}
proc dummy_resistor {name length count} {
    global dummy_resistors
    set finger [expr {($length - 0.4 - 0.48 * ($count - 1)) / $count}]
    set dummy xrd[expr {[llength $dummy_resistors] + 1}]
    lappend dummy_resistors $dummy
    return [list $dummy [expr {2 * $finger + 0.88}] 2]
}

# row of resistors given as name, length and finger count, left to right
proc resistor_row {items x y side} {
    global row_names
    set row_names {}
    foreach {name length count} $items {
        set x [resistor $name $length $count $x $y $side]
        lappend row_names $name
    }
    return $x
}

# Terminal point: D, S, G (upper gate contact), g (lower gate contact),
# a and b (resistor ends), or a plain point on metal 1.
proc terminal {spec} {
    global bbox ends
    lassign $spec name pin
    switch -- $pin {
        a { return [lindex $ends($name) 0] }
        b { return [lindex $ends($name) 1] }
        g {
            findlabel $name/G
            set x [lindex [box values] 0]
            return [list $x [expr {[lindex $bbox($name) 1] + 0.03}]]
        }
        G {
            findlabel $name/G
            lassign [box values] x y
            return [list $x [expr {$y + 0.12}]]
        }
        D - S {
            findlabel $name/$pin
            return [lrange [box values] 0 1]
        }
        default { return $spec }
    }
}

# Metal 3 drops from each terminal to one metal 2 track at height y. A bare
# number only stretches the track to that x, for a riser.
set vertical {}
#
# Two drops of one net that reach a track closer than 0.6 um share the first
# one's via, bridged in metal 3, because two vias there break V2.b.
proc join {net y items} {
    global vertical span track_vias
    set key $net,[format %.3f $y]
    set xs [expr {[info exists span($key)] ? $span($key) : {}}]
    foreach item $items {
        if {[llength $item] == 1} {
            lappend xs $item
            continue
        }
        lassign [terminal $item] x ty
        via 1 $x $ty
        via 2 $x $ty
        rect m3 [expr {$x - 0.15}] [expr {min($ty, $y)}] [expr {$x + 0.15}] [expr {max($ty, $y)}]
        set near {}
        foreach other [expr {[info exists track_vias($key)] ? $track_vias($key) : {}}] {
            if {abs($other - $x) < 0.6} {
                set near $other
            }
        }
        if {$near eq {}} {
            via 2 $x $y
            lappend track_vias($key) $x
        } else {
            rect m3 [expr {min($x, $near) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $near) + 0.15}] [expr {$y + 0.15}]
        }
        lappend vertical [list $net $x [expr {min($ty, $y)}] [expr {max($ty, $y)}] m3]
        lappend xs $x
    }
    set xs [lsort -real $xs]
    set span($key) [list [lindex $xs 0] [lindex $xs end]]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
}

# Metal 4 between two tracks at the same x.
proc riser {net x y1 y2} {
    global vertical
    foreach y [list $y1 $y2] {
        via 2 $x $y
        via 3 $x $y
        lappend vertical [list $net $x [expr {$y - 0.2}] [expr {$y + 0.2}] m3]
    }
    lappend vertical [list $net $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] m4]
    rect m4 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# Dummy tied to the ring at height y with metal 1 over its drain, source and
# the gate contact facing the ring. A strap over the other gate contact gives
# it the metal 1 area that a short gate lacks.
proc dummy {name y} {
    global bbox
    lassign $bbox($name) x1 y1 x2 y2
    findlabel $name/D
    set xd [lindex [box values] 0]
    findlabel $name/S
    set xs [lindex [box values] 0]
    set ym [expr {($y1 + $y2) / 2}]
    if {$y < $y1} {
        rect m1 [expr {$xd - 0.13}] [expr {$y - 0.2}] [expr {$xs + 0.13}] [expr {$y1 + 0.23}]
        rect m1 [expr {$xd - 0.13}] [expr {$y2 - 0.23}] [expr {$xs + 0.13}] $y2
    } else {
        rect m1 [expr {$xd - 0.13}] [expr {$y2 - 0.23}] [expr {$xs + 0.13}] [expr {$y + 0.2}]
        rect m1 [expr {$xd - 0.13}] $y1 [expr {$xs + 0.13}] [expr {$y1 + 0.23}]
    }
    rect m1 [expr {$xd - 0.13}] [expr {min($y, $ym)}] [expr {$xd + 0.13}] [expr {max($y, $ym)}]
    rect m1 [expr {$xs - 0.13}] [expr {min($y, $ym)}] [expr {$xs + 0.13}] [expr {max($y, $ym)}]
}

proc track {base index} { return [expr {$base + 0.8 * $index}] }

proc right_edge {names} {
    global bbox
    set x 0
    foreach name $names {
        set x [expr {max($x, [lindex $bbox($name) 2])}]
    }
    return $x
}

# devices, each finger an instance

foreach name {mb1 mt1 mt2 mt3 mt4 mb2 mb4 mcs mn1 mn2 mn3 mn4 m1 m2 m3 m4 mxnc mznc mx1c} {
    device $name nmos
}
# the current-source halves in unit fingers of half the narrowest, so that
# an x stage at a multiple of the reference current still matches it
set unit [expr {min([size mxn w], [size mzn w], [size mx1 w]) / 2.0}]
foreach name {mxn mzn mx1} {
    set units [expr {[size $name w] / $unit}]
    if {abs($units - round($units)) > 1e-6 || round($units) % 2} {
        error "$name: [size $name w] um is no even multiple of $unit um"
    }
    device $name nmos [expr {round($units)}]
}
foreach name {mb3 mf1 mf2 mc1 mc2 mb5 mcp mxp mzp mxpc mzpc} {
    device $name pmos
}

# matched resistor row: the pair degeneration halves and the tails

set quad {r12a r34a r34b r12b}
set quad_count [finger_count [size r12a l] 0]
foreach name $quad {
    if {[finger_count [size $name l] 0] != $quad_count} {
        error "the halves of r12 and r34 differ in finger count"
    }
}

# With an odd count the middle nodes are at the bottom, on tracks under the row.
set quad_low [expr {$quad_count % 2}]
set y_m12 1.4
set y_m34 2.2
set y_ra [expr {$quad_low ? 3.0 : 2.0}]

set quad_items {}
foreach name $quad {
    lappend quad_items x$name [size $name l] $quad_count
}
set tail_items {}
foreach name {rt1 rt2 rt3 rt4 rb1 rb2 rb4 rcs} {
    lappend tail_items x$name [size $name l] [finger_count [size $name l] 0]
}
set items [list {*}[dummy_resistor {*}[lrange $quad_items 0 2]] {*}$quad_items \
               {*}[dummy_resistor {*}[lrange $quad_items end-2 end]] {*}$tail_items \
               {*}[dummy_resistor {*}[lrange $tail_items end-2 end]]]
set ra_right [resistor_row $items 2.0 $y_ra t]
set row_a $row_names
set ra_top 0
foreach name $row_a {
    set ra_top [expr {max($ra_top, [lindex [lindex $ends($name) 0] 1])}]
}

# tail and bias sinks

set n1_row [with_dummies [list {*}$finger(mt1) {*}$finger(mt2) {*}$finger(mt3) {*}$finger(mt4) \
                              {*}$finger(mb1) {*}$finger(mb2) {*}$finger(mb4) {*}$finger(mcs)]]
set n1_tracks [expr {$quad_low ? 12 : 14}]
set vss_a [expr {$ra_top + 1.2}]
set c1 [expr {$vss_a + 0.8}]
set ring_n1 [expr {[track $c1 [expr {$n1_tracks - 1}]] + 0.6}]
set y_n1 [expr {$ring_n1 + 1.8}]

# The sinks' sources drop to tracks that the ends of row A also reach, so the
# row starts where no source lies within 0.6 um of a resistor end. A finger
# spans its length and 0.68 um, with its source 0.15 um inside the right edge.
set row_a_ends {}
foreach name $row_a {
    foreach point $ends($name) {
        lappend row_a_ends [lindex $point 0]
    }
}
set n1_start 2.0
for {set try 0} {$try < 40} {incr try} {
    set x $n1_start
    set clear 1
    foreach name $n1_row {
        set l [lindex $spec($name) 2]
        foreach end $row_a_ends {
            if {abs($x + $l + 0.53 - $end) < 0.6} {
                set clear 0
            }
        }
        set x [expr {$x + $l + 1.68}]
    }
    if {$clear} {
        break
    }
    set n1_start [expr {$n1_start + 0.25}]
}
if {!$clear} {
    error "no start of the sink row clears the resistor ends below it"
}
set n1_right [row $n1_row $n1_start $y_n1]
set n1_top [expr {$y_n1 + [row_height $n1_row]}]
set vss_n1 [expr {$ring_n1 + 0.4}]
foreach name [list [lindex $n1_row 0] [lindex $n1_row end]] {
    dummy $name $vss_n1
}

foreach {net index device resistor} {nt1 0 mt1 rt1 nt2 1 mt2 rt2 nt3 2 mt3 rt3 nt4 3 mt4 rt4
                                     nb1 4 mb1 rb1 nb2 5 mb2 rb2 nb4 6 mb4 rb4 ncs 7 mcs rcs} {
    join $net [track $c1 $index] [list [list x$resistor a] {*}[pins $device S]]
}

# Ends on vss: one at the bottom drops in metal 1 to the outer ring, one at
# the top joins a track under the others, which meets the ring at its left.
proc to_vss {point} {
    global vss_a y_ra
    lassign $point xe ye
    if {$ye < $y_ra + 1.0} {
        rect m1 [expr {$xe - 0.13}] 0.4 [expr {$xe + 0.13}] $ye
    } else {
        join vss $vss_a [list $point 0.4]
    }
}
foreach name {xrt1 xrt2 xrt3 xrt4 xrb1 xrb2 xrb4 xrcs} {
    to_vss [lindex $ends($name) 1]
}
foreach name $dummy_resistors {
    foreach point $ends($name) {
        to_vss $point
    }
}
via 1 0.4 $vss_a

# input pairs, mirrors and x stage sinks

set c2 [expr {$n1_top + 3.0}]
set ring_n2 [expr {[track $c2 18] + 0.6}]
set y_n2 [expr {$ring_n2 + 1.8}]

# The three current-source halves are split in two and stacked common
# centroid, x z r below and r z x above. The upper row is shifted by 0.65 um,
# so that its drops pass between those of the lower row.
set x_stack [interleave mxn mzn mx1]
set half [expr {[llength $x_stack] / 2}]
set stack_low [with_dummies [lrange $x_stack 0 [expr {$half - 1}]]]
set stack_high [with_dummies [lrange $x_stack $half end]]

set cascodes [with_dummies [interleave mxnc mznc mx1c]]
set mirror [with_dummies [list {*}[interleave mn2 mn1] {*}[interleave mn4 mn3]]]
set pairs [with_dummies [list {*}[interleave m1 m2] {*}[interleave m3 m4]]]
set n2_height [expr {max([row_height $cascodes], [row_height $mirror], [row_height $pairs],
                         [row_height $stack_low] + [row_height $stack_high] + 2.0)}]

set x [row $stack_low 2.8 $y_n2]
set x [expr {max($x, [row $stack_high 3.45 [expr {$y_n2 + $n2_height - [row_height $stack_high]}]])}]
set wall_1 [expr {$x + 0.8}]
set x [row $cascodes [expr {$wall_1 + 1.8}] $y_n2]
set wall_2 [expr {$x + 0.8}]
set x [row $mirror [expr {$wall_2 + 1.8}] $y_n2]

# The links of the high-impedance nets rise between the mirror and the
# pairs, next to the left edge of the p-channel block.
set x_link [expr {$x + 0.4}]

# Each of cc, nb, fa and fb has a bias link beside it, 2 um away, because
# their coupling costs phase margin (3 deg at fast with the links 0.9 um
# apart and side by side).
set links {x z cc bp nb vcp fa vcpx fb}
set link_pitch 2.0
set link_last [expr {$x_link + $link_pitch * ([llength $links] - 1)}]
set wall_3 [expr {$link_last + 0.5}]
set x [row $pairs [expr {$wall_3 + 1.8}] $y_n2]
set wall_4 [expr {$x + 0.8}]
set n2_top [expr {$y_n2 + $n2_height}]
set ring_n2_top [expr {$n2_top + 1.8}]
set vss_n2 [expr {$ring_n2_top - 0.4}]
foreach list [list $stack_low $cascodes $mirror $pairs] {
    foreach name [list [lindex $list 0] [lindex $list end]] {
        dummy $name [expr {$ring_n2 + 0.4}]
    }
}
foreach name [list [lindex $stack_high 0] [lindex $stack_high end]] {
    dummy $name $vss_n2
}

# Gates of the short mirror devices are joined on metal 1, because their
# drain and source drops leave no room for a third one.
set short [interleave mn4 mn3]
lassign [terminal [list [lindex $short 0] G]] xg yg
set yg [expr {$yg - 0.12}]
lassign [terminal [list [lindex $short end] G]] xh
rect m1 [expr {$xg - 0.1}] [expr {$yg - 0.08}] [expr {$xh + 0.1}] [expr {$yg + 0.08}]
set yb [expr {[lindex $bbox([lindex $short 0]) 1] + 0.15}]
rect m1 [expr {$xg - 0.1}] [expr {$yb - 0.08}] [expr {$xh + 0.1}] [expr {$yb + 0.08}]
set nb_bar [list [expr {[lindex $bbox([lindex $short 0]) 2] + 0.5}] [expr {$yg + 0.12}]]

# s1 to s4 rise from the matched row beside the tail sinks
foreach {net index device side} {s1 8 mt1 left s2 9 mt2 left s3 10 mt3 right s4 11 mt4 right} {
    set name [lindex $finger($device) 0]
    if {$side eq "left"} {
        set riser_x($net) [expr {[lindex $bbox($name) 0] - 0.5}]
    } else {
        set name [lindex $finger($device) end]
        set riser_x($net) [expr {[lindex $bbox($name) 2] + 0.5}]
    }
}
foreach {net resistor index} {s1 xr12a 8 s2 xr12b 9 s3 xr34a 10 s4 xr34b 11} {
    join $net [track $c1 $index] [list [list $resistor a] $riser_x($net)]
    riser $net $riser_x($net) [track $c1 $index] [track $c2 [expr {$index - 4}]]
}

# middle nodes of the halves
if {$quad_low} {
    join m12 $y_m12 {{xr12a b} {xr12b b}}
    join m34 $y_m34 {{xr34a b} {xr34b b}}
} else {
    join m12 [track $c1 12] {{xr12a b} {xr12b b}}
    join m34 [track $c1 13] {{xr34a b} {xr34b b}}
}

join ib [track $c2 0] [list {*}[pins mb1 D] {*}[pins mb1 G] {*}[pins mb2 G] {*}[pins mt1 G] {*}[pins mt2 G] \
                           {*}[pins mt3 G] {*}[pins mt4 G] {*}[pins mb4 G] {*}[pins mcs G]]
join bp [track $c2 1] [pins mb2 D]
join vcp [track $c2 2] [pins mb4 D]
join vcpx [track $c2 3] [pins mcs D]
join s1 [track $c2 4] [list {*}[pins mt1 D] {*}[pins m1 S] $riser_x(s1)]
join s2 [track $c2 5] [list {*}[pins mt2 D] {*}[pins m2 S] $riser_x(s2)]
join s3 [track $c2 6] [list {*}[pins mt3 D] {*}[pins m3 S] $riser_x(s3)]
join s4 [track $c2 7] [list {*}[pins mt4 D] {*}[pins m4 S] $riser_x(s4)]
join fa [track $c2 8] [list {*}[pins m1 D] {*}[pins m3 D]]
join fb [track $c2 9] [list {*}[pins m2 D] {*}[pins m4 D]]
join x [track $c2 10] [pins mxnc D]
join z [track $c2 11] [pins mznc D]
join ibx [track $c2 12] [list {*}[pins mx1c D] {*}[pins mxnc g] {*}[pins mznc g] {*}[pins mx1c g] \
                             {*}[pins mxn g] {*}[pins mzn g] {*}[pins mx1 g]]
join xn [track $c2 13] [list {*}[pins mxnc S] {*}[pins mxn D]]
join zn [track $c2 14] [list {*}[pins mznc S] {*}[pins mzn D]]
join nx1 [track $c2 15] [list {*}[pins mx1c S] {*}[pins mx1 D]]
join nx [track $c2 16] [pins mxn S]
join nz [track $c2 17] [pins mzn S]
join nr [track $c2 18] [pins mx1 S]

# mirror, fold and supply resistors

set c3 [expr {$ring_n2_top + 1.2}]
set y_rb [expr {[track $c3 18] + 0.8}]
set items {}
foreach name {rn1 rn2 rf1 rf2 rb3 rb5 rcp} {
    lappend items x$name [size $name l] [finger_count [size $name l] 1]
}
set items [list {*}[dummy_resistor {*}[lrange $items 0 2]] {*}$items \
               {*}[dummy_resistor {*}[lrange $items end-2 end]]]
set rb_right [resistor_row $items 2.0 $y_rb b]
set row_b $row_names
set rb_top $y_rb
foreach name $row_b {
    set rb_top [expr {max($rb_top, [lindex $reach($name) 3])}]
}

join y1 [track $c3 0] [pins m1 G]
join y2 [track $c3 1] [pins m2 G]
join y3 [track $c3 2] [pins m3 G]
join xs [track $c3 3] [pins m4 G]
join cc [track $c3 4] [pins mn4 D]
join nb [track $c3 5] [list {*}[pins mn3 D] $nb_bar {*}[pins mn2 G] {*}[pins mn1 G]]
join nm4 [track $c3 6] [list {*}[pins mn4 S] {*}[pins mn2 D]]
join nm3 [track $c3 7] [list {*}[pins mn3 S] {*}[pins mn1 D]]
join nm2 [track $c3 8] [list {*}[pins mn2 S] {xrn2 a}]
join nm1 [track $c3 9] [list {*}[pins mn1 S] {xrn1 a}]
set row_b_vss [list {xrn1 b} {xrn2 b}]
foreach name [list [lindex $row_b 0] [lindex $row_b end]] {
    lappend row_b_vss [list $name a] [list $name b]
}
join vss [track $c3 18] [list {*}$row_b_vss 0.4]
via 1 0.4 [track $c3 18]

# fold and bias sources

set ring_p [expr {$rb_top + 2.5}]
set c4 [expr {$ring_p + 2.0}]
set y_p1 [expr {[track $c4 3] + 1.2}]
set x_p [expr {$link_last + 1.2}]
set b3_half [expr {[llength $finger(mb3)] / 2}]
set p1_row [with_dummies [list {*}[lrange $finger(mb3) 0 [expr {$b3_half - 1}]] {*}[interleave mf1 mf2] \
                              {*}[lrange $finger(mb3) $b3_half end]]]
set p_right [expr {[row $p1_row [expr {$x_p + 2.5}] $y_p1] + 2.0}]
set p1_top [expr {$y_p1 + [row_height $p1_row]}]
set vdd_p [expr {$ring_p + 1.0}]
foreach name [list [lindex $p1_row 0] [lindex $p1_row end]] {
    dummy $name $vdd_p
}

# cascodes and x stage sources

set c5 [expr {$p1_top + 2.8}]
set y_p2 [expr {[track $c5 12] + 1.2}]
set p2_first [dummy_beside [lindex $finger(mc1) 0]]
set xp_group [with_dummies [interleave mxp mzp]]
set p2_last [dummy_beside [lindex $finger(mzpc) end]]
set p2_row [list $p2_first {*}$finger(mc1) {*}$finger(mc2) {*}$finger(mb5) {*}$finger(mcp) {*}$xp_group \
                {*}$finger(mxpc) {*}$finger(mzpc) $p2_last]
set p_right [expr {max($p_right, [row $p2_row [expr {$x_p + 2.5}] $y_p2] + 2.0)}]
set p2_top [expr {$y_p2 + [row_height $p2_row]}]
set c6 [expr {$p2_top + 1.2}]
set ring_p_top [expr {[track $c6 7] + 1.2}]
rect nwell $x_p $ring_p $p_right [expr {$ring_p_top + 1.5}]
ring [expr {$x_p + 0.5}] [expr {$ring_p + 0.5}] [expr {$p_right - 0.5}] [expr {$ring_p_top + 1.0}] nsd nsc 1.0

# A well tie across the block between the rows keeps wide sources within
# 20 um of a tie (LU.a).
ring [expr {$x_p + 0.5}] [expr {$p1_top + 0.6}] [expr {$p_right - 0.5}] [expr {$p1_top + 1.6}] nsd nsc 1.0
foreach name [list $p2_first [lindex $xp_group 0] [lindex $xp_group end] $p2_last] {
    dummy $name [expr {$ring_p_top + 0.5}]
}

join pf1 [track $c4 0] [pins mf1 S]
join pf2 [track $c4 1] [pins mf2 S]
join pb3 [track $c4 2] [pins mb3 S]
join bp [track $c4 3] [list {*}[pins mb3 g] {*}[pins mf1 g] {*}[pins mf2 g]]

join fa [track $c5 0] [list {*}[pins mf1 D] {*}[pins mc1 S]]
join fb [track $c5 1] [list {*}[pins mf2 D] {*}[pins mc2 S]]
join bp [track $c5 2] [pins mb3 D]
join pcb [track $c5 3] [pins mb5 S]
join pcp [track $c5 4] [pins mcp S]
join px [track $c5 5] [pins mxp S]
join pz [track $c5 6] [pins mzp S]
join xp [track $c5 7] [pins mxpc S]
join zp [track $c5 8] [pins mzpc S]
join vcp [track $c5 9] [list {*}[pins mc1 g] {*}[pins mc2 g] {*}[pins mb5 g]]
join vcpx [track $c5 10] [list {*}[pins mcp g] {*}[pins mxpc g] {*}[pins mzpc g]]
join cc [track $c5 11] [pins mxp g]
join za [track $c5 12] [pins mzp g]

join cc [track $c6 0] [pins mc1 D]
join nb [track $c6 1] [pins mc2 D]
join vcp [track $c6 2] [pins mb5 D]
join vcpx [track $c6 3] [pins mcp D]
join xp [track $c6 4] [pins mxp D]
join zp [track $c6 5] [pins mzp D]
join x [track $c6 6] [pins mxpc D]
join z [track $c6 7] [pins mzpc D]

# compensation capacitor

set cap_w [size cc w]
set x_cap [expr {$x_link - 2.0 - $cap_w}]
set y_cap $y_p1
box position [format %.3fum $x_cap] [format %.3fum $y_cap]
magic::gencell sg13g2::cap_cmim xcc w $cap_w l [size cc l]
findlabel xcc/C1
lassign [box values] x_top y_top
findlabel xcc/C2
lassign [box values] x_bottom y_bottom
set x_strap [expr {$x_cap - 2.5}]
rect m6 $x_strap [expr {$y_top - 0.82}] $x_top [expr {$y_top + 0.82}]
via 5 $x_strap $y_top
foreach {xv yv track} [list $x_strap $y_top 0 $x_bottom $y_bottom 6] {
    via 4 $xv $yv
    via 3 $xv $yv
    set yt [track $c6 $track]
    rect m3 [expr {$xv - 0.15}] [expr {min($yv, $yt)}] [expr {$xv + 0.15}] [expr {max($yv, $yt)}]
    via 2 $xv $yt
}

# links between channels

set x $x_link
foreach net $links {
    set link($net) $x
    set x [expr {$x + $link_pitch}]
}
set x [expr {$p_right + 1.5}]
foreach {net from to} [list \
        fa [track $c2 8] [track $c5 0] \
        fb [track $c2 9] [track $c5 1] \
        bp [track $c2 1] [track $c4 3] \
        bp [track $c4 3] [track $c5 2] \
        vcp [track $c2 2] [track $c5 9] \
        vcp [track $c5 9] [track $c6 2] \
        vcpx [track $c2 3] [track $c5 10] \
        vcpx [track $c5 10] [track $c6 3] \
        cc [track $c3 4] [track $c5 11] \
        cc [track $c5 11] [track $c6 0] \
        nb [track $c3 5] [track $c6 1] \
        x [track $c2 10] [track $c6 6] \
        z [track $c2 11] [track $c6 7] \
        pf1 [track $c3 12] [track $c4 0] \
        pf2 [track $c3 13] [track $c4 1] \
        pb3 [track $c3 14] [track $c4 2] \
        pcb [track $c3 15] [track $c5 3] \
        pcp [track $c3 16] [track $c5 4] \
        xp [track $c5 7] [track $c6 4] \
        zp [track $c5 8] [track $c6 5]] {
    if {![info exists link($net)]} {
        set link($net) $x
        set x [expr {$x + 0.9}]
    }
    riser $net $link($net) $from $to
}
set links_right $x

join pf1 [track $c3 12] [list {xrf1 a} $link(pf1)]
join pf2 [track $c3 13] [list {xrf2 a} $link(pf2)]
join pb3 [track $c3 14] [list {xrb3 a} $link(pb3)]
join pcb [track $c3 15] [list {xrb5 a} $link(pcb)]
join pcp [track $c3 16] [list {xrcp a} $link(pcp)]
set x_vdd [expr {$p_right - 3.0}]
join vdd [track $c3 17] [list {xrf1 b} {xrf2 b} {xrb3 b} {xrb5 b} {xrcp b} $x_vdd]
riser vdd $x_vdd [track $c3 17] $vdd_p
via 1 $x_vdd $vdd_p

foreach {net base index} [list fa $c2 8 fb $c2 9 bp $c2 1 vcp $c2 2 vcpx $c2 3 cc $c3 4 nb $c3 5 x $c2 10 z $c2 11] {
    join $net [track $base $index] [list $link($net)]
}
foreach {net base index} [list fa $c5 0 fb $c5 1 bp $c4 3 bp $c5 2 vcp $c5 9 vcp $c6 2 vcpx $c5 10 vcpx $c6 3 \
                              cc $c5 11 cc $c6 0 nb $c6 1 x $c6 6 z $c6 7 pf1 $c4 0 pf2 $c4 1 pb3 $c4 2 \
                              pcb $c5 3 pcp $c5 4 xp $c5 7 xp $c6 4 zp $c5 8 zp $c6 5] {
    join $net [track $base $index] [list $link($net)]
}
join cc [track $c6 0] [list $x_strap]
join x [track $c6 6] [list $x_bottom]

# substrate rings

set width [expr {max($ra_right, $n1_right, $wall_4, $rb_right, $links_right) + 1.5}]
set height [expr {$ring_p_top + 4.0}]
ring 0 $ring_n1 $width [expr {$n1_top + 1.8}] psd psc 0.8
ring 0 $ring_n2 $width $ring_n2_top psd psc 0.8
foreach wall [list $wall_1 $wall_2 $wall_3 $wall_4] {
    ring [expr {$wall - 0.8}] $ring_n2 $wall $ring_n2_top psd psc 0.8
}
ring 0 0 $width $height psd psc 0.8

# Drops and risers of different nets that come too close would short, so
# the build stops on any.
set clashes 0
foreach a $vertical {
    foreach b $vertical {
        if {[lindex $a 0] ne [lindex $b 0] && [lindex $a 4] eq [lindex $b 4]
                && abs([lindex $a 1] - [lindex $b 1]) < 0.55
                && [lindex $a 2] < [lindex $b 3] && [lindex $b 2] < [lindex $a 3]} {
            puts stderr "overlap: $a $b"
            incr clashes
        }
    }
}
if {$clashes} {
    error "$clashes overlapping drops"
}

# flat cell with ports

set pins {}
foreach {net base index} [list y1 $c3 0 y2 $c3 1 y3 $c3 2 x $c2 10 xs $c3 3 z $c2 11 cc $c3 4 za $c5 12 \
                              px $c5 5 pz $c5 6 nx $c2 16 nz $c2 17 nr $c2 18 ib $c2 0 ibx $c2 12] {
    set y [track $base $index]
    lappend pins $net m2 [lindex $span($net,[format %.3f $y]) 0] $y
}
lappend pins vdd m1 [expr {$x_p + 3.0}] $vdd_p vss m1 3.0 0.4

select top cell
flatten -nolabels $cell
load $cell
set index 1
foreach {net layer xl y} $pins {
    box values [format %.3fum $xl] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$xl + 0.2}]] [format %.3fum [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}

# Magic leaves EXTBlock out of rppd, so a mask hint draws it over both rows.
# The hint reaches the GDS only, because Magic saves it empty in the .mag.
set hint {}
foreach names [list $row_a $row_b] {
    lassign $reach([lindex $names 0]) x1 y1
    lassign [lrange $reach([lindex $names end]) 2 3] x2 y2
    foreach name $names {
        set y1 [expr {min($y1, [lindex $reach($name) 1])}]
        set y2 [expr {max($y2, [lindex $reach($name) 3])}]
    }
    lappend hint [expr {$x1 - 0.2}] [expr {$y1 - 0.3}] [expr {$x2 + 0.2}] [expr {$y2 + 0.3}]
}
property MASKHINTS_EXTBLOCK $hint

select top cell
cd $out
save $cell
gds write $cell.gds
quit -noprompt
