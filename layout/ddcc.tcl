# run from the repository root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ddcc.tcl

set out build/layout
file mkdir $out
drc off
load ddcc_build -silent
box values 0 0 0 0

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
# more fingers in the schematic are drawn as parallel instances.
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
proc join {net y items} {
    global vertical span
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
        via 2 $x $y
        lappend vertical [list $net $x [expr {min($ty, $y)}] [expr {max($ty, $y)}]]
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
        lappend vertical [list $net $x [expr {$y - 0.2}] [expr {$y + 0.2}]]
    }
    rect m4 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# Dummy tied to the ring at height y with metal 1 over its drain, source and
# the gate contact facing the ring.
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
    } else {
        rect m1 [expr {$xd - 0.13}] [expr {$y2 - 0.23}] [expr {$xs + 0.13}] [expr {$y + 0.2}]
    }
    rect m1 [expr {$xd - 0.13}] [expr {min($y, $ym)}] [expr {$xd + 0.13}] [expr {max($y, $ym)}]
    rect m1 [expr {$xs - 0.13}] [expr {min($y, $ym)}] [expr {$xs + 0.13}] [expr {max($y, $ym)}]
}

proc track {base index} { return [expr {$base + 0.8 * $index}] }

set width 320.0

# tail and bias resistors

set y_ra 2.0
set x 2.0
foreach {name length count} {xrb1 1969.23 20 xrt1 2461.54 25 xrt2 2461.54 25 xrt3 2461.54 25
                              xrt4 2461.54 25 xrb2 1969.23 20 xrb4 1969.23 20 xrcs 1969.23 20
                              xr34 8073.85 82} {
    set x [resistor $name $length $count $x $y_ra t]
}
set ra_top [lindex [lindex $ends(xrb1) 0] 1]

# Odd strings end at the bottom, on the outer ring.
foreach name {xrt1 xrt2 xrt3 xrt4} {
    lassign [lindex $ends($name) 1] xe ye
    rect m1 [expr {$xe - 0.13}] 0.4 [expr {$xe + 0.13}] $ye
}

# tail and bias sinks

set c1 [expr {$ra_top + 1.2}]
set ring_n1 [expr {[track $c1 9] + 0.6}]
set y_n1 [expr {$ring_n1 + 1.8}]
set x 2.0
foreach {name w} {xmb1 8 xmt1 6.4 xmt2 6.4 xmt3 6.4 xmt4 6.4 xmb2 8 xmb4 8 xmcs 8} {
    set x [mos $name nmos $w 32 $x $y_n1]
}
set n1_top [expr {$y_n1 + 8.74}]
ring 0 $ring_n1 $width [expr {$n1_top + 1.8}] psd psc 0.8

set vss_n1 [expr {$ring_n1 + 0.4}]
join nb1 [track $c1 0] {{xrb1 a} {xmb1 S}}
join nb2 [track $c1 1] {{xrb2 a} {xmb2 S}}
join nt1 [track $c1 2] {{xrt1 a} {xmt1 S}}
join nt2 [track $c1 3] {{xrt2 a} {xmt2 S}}
join nt3 [track $c1 4] {{xrt3 a} {xmt3 S}}
join nt4 [track $c1 5] {{xrt4 a} {xmt4 S}}
join nb4 [track $c1 6] {{xrb4 a} {xmb4 S}}
join ncs [track $c1 7] {{xrcs a} {xmcs S}}
foreach name {xrb1 xrb2 xrb4 xrcs} {
    lassign [lindex $ends($name) 1] xe ye
    join vss $vss_n1 [list [list $xe $ye]]
    via 1 $xe $vss_n1
}

# input pairs, mirrors and x stage sinks

set c2 [expr {$n1_top + 3.0}]
set ring_n2 [expr {[track $c2 18] + 0.6}]
set y_n2 [expr {$ring_n2 + 1.8}]
set x 2.8
foreach name {xdn3 xmxn xmx1 xmzn xdn4} {
    set x [mos $name nmos 4 20 $x $y_n2]
}
set wall_1 [expr {$x + 0.8}]
set x [expr {$wall_1 + 1.8}]
foreach name {xdn1 xmxnca xmznca xmx1ca xmx1cb xmzncb xmxncb xdn2} {
    set x [mos $name nmos 16 1 $x $y_n2]
}
set wall_2 [expr {$x + 0.8}]
set x [expr {$wall_2 + 1.8}]
foreach {name w l} {xmn2 2 16 xmn1 2 16 xmn4a 8 0.5 xmn3a 8 0.5 xmn3b 8 0.5 xmn4b 8 0.5} {
    set x [mos $name nmos $w $l $x $y_n2]
}

# The links of the high-impedance nets rise between the mirror and the
# pairs, next to the left edge of the p-channel block.
set x_link [expr {$x + 0.4}]
set wall_3 [expr {$x_link + 8.6}]
set x [expr {$wall_3 + 1.8}]
foreach name {xm1a xm2a xm2b xm1b xm3a xm4a xm4b xm3b} {
    set x [mos $name nmos 6 6 $x $y_n2]
}
set wall_4 [expr {$x + 0.8}]
set n2_top [expr {$y_n2 + 16.74}]
set ring_n2_top [expr {$n2_top + 1.8}]
ring 0 $ring_n2 $width $ring_n2_top psd psc 0.8
foreach wall [list $wall_1 $wall_2 $wall_3 $wall_4] {
    ring [expr {$wall - 0.8}] $ring_n2 $wall $ring_n2_top psd psc 0.8
}
foreach name {xdn1 xdn2 xdn3 xdn4} {
    dummy $name [expr {$ring_n2 + 0.4}]
}

# Gates of the short mirror devices are joined on metal 1, because their
# drain and source drops leave no room for a third one.
lassign [terminal {xmn4a G}] xg yg
set yg [expr {$yg - 0.12}]
lassign [terminal {xmn4b G}] xh
rect m1 [expr {$xg - 0.1}] [expr {$yg - 0.08}] [expr {$xh + 0.1}] [expr {$yg + 0.08}]
set yb [expr {[lindex $bbox(xmn4a) 1] + 0.15}]
rect m1 [expr {$xg - 0.1}] [expr {$yb - 0.08}] [expr {$xh + 0.1}] [expr {$yb + 0.08}]
set nb_bar [list [expr {[lindex $bbox(xmn4a) 2] + 0.5}] [expr {$yg + 0.12}]]

set vss_n2 [expr {$ring_n2_top - 0.4}]
set x1_riser [expr {[lindex $bbox(xmt1) 0] - 0.5}]
set x2_riser [expr {[lindex $bbox(xmt2) 0] - 0.5}]
set xs_riser [expr {[lindex $bbox(xmt3) 2] + 0.5}]
set x4_riser [expr {[lindex $bbox(xmt4) 2] + 0.5}]
riser s3 $xs_riser [track $c1 8] [track $c2 6]
riser s4 $x4_riser [track $c1 9] [track $c2 7]
join s3 [track $c1 8] [list {xr34 a} $xs_riser]
join s4 [track $c1 9] [list {xr34 b} $x4_riser]

join ib [track $c2 0] {{xmb1 D} {xmb1 G} {xmb2 G} {xmt1 G} {xmt2 G} {xmt3 G} {xmt4 G} {xmb4 G} {xmcs G}}
join bp [track $c2 1] {{xmb2 D}}
join vcp [track $c2 2] {{xmb4 D}}
join vcpx [track $c2 3] {{xmcs D}}
join s1 [track $c2 4] [list {xmt1 D} {xm1a S} {xm1b S} $x1_riser]
join s2 [track $c2 5] [list {xmt2 D} {xm2a S} {xm2b S} $x2_riser]
join s3 [track $c2 6] [list {xmt3 D} {xm3a S} {xm3b S} $xs_riser]
join s4 [track $c2 7] [list {xmt4 D} {xm4a S} {xm4b S} $x4_riser]
join fa [track $c2 8] {{xm1a D} {xm1b D} {xm3a D} {xm3b D}}
join fb [track $c2 9] {{xm2a D} {xm2b D} {xm4a D} {xm4b D}}
join x [track $c2 10] {{xmxnca D} {xmxncb D}}
join z [track $c2 11] {{xmznca D} {xmzncb D}}
join ibx [track $c2 12] {{xmx1ca D} {xmx1cb D} {xmxnca g} {xmznca g} {xmx1ca g} {xmx1cb g} {xmzncb g} {xmxncb g} {xmxn g} {xmx1 g} {xmzn g}}
join xn [track $c2 13] {{xmxnca S} {xmxncb S} {xmxn D}}
join zn [track $c2 14] {{xmznca S} {xmzncb S} {xmzn D}}
join nx1 [track $c2 15] {{xmx1ca S} {xmx1cb S} {xmx1 D}}
join nx [track $c2 16] {{xmxn S}}
join nz [track $c2 17] {{xmzn S}}
join nr [track $c2 18] {{xmx1 S}}

# pair, mirror and supply resistors

set c3 [expr {$ring_n2_top + 1.2}]
set y_rb [expr {[track $c3 17] + 0.8}]
set x 2.0
foreach {name length count} {xr12 8073.85 82 xrn1 4923.075 50 xrn2 4923.075 50 xrf1 590.77 6
                              xrf2 590.77 6 xrb3 1181.54 12 xrb5 4332.3 44 xrcp 6301.5 64} {
    set x [resistor $name $length $count $x $y_rb b]
}
set rb_top [expr {$y_rb + 99.5}]

join y1 [track $c3 0] {{xm1a G} {xm1b G}}
join y2 [track $c3 1] {{xm2a G} {xm2b G}}
join y3 [track $c3 2] {{xm3a G} {xm3b G}}
join xs [track $c3 3] {{xm4a G} {xm4b G}}
join cc [track $c3 4] {{xmn4a D} {xmn4b D}}
join nb [track $c3 5] [list {xmn3a D} {xmn3b D} $nb_bar {xmn2 G} {xmn1 G}]
join nm4 [track $c3 6] {{xmn4a S} {xmn4b S} {xmn2 D}}
join nm3 [track $c3 7] {{xmn3a S} {xmn3b S} {xmn1 D}}
join nm2 [track $c3 8] {{xmn2 S} {xrn2 a}}
join nm1 [track $c3 9] {{xmn1 S} {xrn1 a}}
foreach name {xrn1 xrn2} {
    lassign [lindex $ends($name) 1] xe ye
    join vss $vss_n2 [list [list $xe $ye]]
    via 1 $xe $vss_n2
}
riser s1 $x1_riser [track $c2 4] [track $c3 10]
riser s2 $x2_riser [track $c2 5] [track $c3 11]
join s1 [track $c3 10] [list {xr12 a} $x1_riser]
join s2 [track $c3 11] [list {xr12 b} $x2_riser]

# fold and bias sources

set ring_p [expr {$rb_top + 2.5}]
set c4 [expr {$ring_p + 2.0}]
set y_p1 [expr {[track $c4 3] + 1.2}]
set x_p [expr {$x_link + 8.4}]
set x [expr {$x_p + 2.5}]
foreach {name w} {xmb3a 10 xmf1a 10 xmf2a 10 xmf2b 10 xmf1b 10 xmf1c 10 xmf2c 10 xmf2d 10 xmf1d 10 xmb3b 10} {
    set x [mos $name pmos $w 8 $x $y_p1]
}
set p_right [expr {$x + 2.0}]
set p1_top [expr {$y_p1 + 10.74}]

# cascodes and x stage sources

set c5 [expr {$p1_top + 1.2}]
set y_p2 [expr {[track $c5 12] + 1.2}]
set x [expr {$x_p + 2.5}]
foreach {name w l} {xmc1 2 1 xmc2 2 1 xmb5 2.2 1 xmcp 3.3 1 xdp1 4 8 xmxpa 4 8 xmzpa 4 8 xmzpb 4 8 xmxpb 4 8 xdp2 4 8 xmxpc 2 1 xmzpc 2 1} {
    set x [mos $name pmos $w $l $x $y_p2]
}
set p2_top [expr {$y_p2 + 4.74}]
set c6 [expr {$p2_top + 1.2}]
set ring_p_top [expr {[track $c6 7] + 1.2}]
rect nwell $x_p $ring_p $p_right [expr {$ring_p_top + 1.5}]
ring [expr {$x_p + 0.5}] [expr {$ring_p + 0.5}] [expr {$p_right - 0.5}] [expr {$ring_p_top + 1.0}] nsd nsc 1.0
set vdd_p [expr {$ring_p + 1.0}]
foreach name {xdp1 xdp2} {
    dummy $name [expr {$ring_p_top + 0.5}]
}

join pf1 [track $c4 0] {{xmf1a S} {xmf1b S} {xmf1c S} {xmf1d S}}
join pf2 [track $c4 1] {{xmf2a S} {xmf2b S} {xmf2c S} {xmf2d S}}
join pb3 [track $c4 2] {{xmb3a S} {xmb3b S}}
join bp [track $c4 3] {{xmb3a g} {xmf1a g} {xmf2a g} {xmf2b g} {xmf1b g} {xmf1c g} {xmf2c g} {xmf2d g} {xmf1d g} {xmb3b g}}

join fa [track $c5 0] {{xmf1a D} {xmf1b D} {xmf1c D} {xmf1d D} {xmc1 S}}
join fb [track $c5 1] {{xmf2a D} {xmf2b D} {xmf2c D} {xmf2d D} {xmc2 S}}
join bp [track $c5 2] {{xmb3a D} {xmb3b D}}
join pcb [track $c5 3] {{xmb5 S}}
join pcp [track $c5 4] {{xmcp S}}
join px [track $c5 5] {{xmxpa S} {xmxpb S}}
join pz [track $c5 6] {{xmzpa S} {xmzpb S}}
join xp [track $c5 7] {{xmxpc S}}
join zp [track $c5 8] {{xmzpc S}}
join vcp [track $c5 9] {{xmc1 g} {xmc2 g} {xmb5 g}}
join vcpx [track $c5 10] {{xmcp g} {xmxpc g} {xmzpc g}}
join cc [track $c5 11] {{xmxpa g} {xmxpb g}}
join za [track $c5 12] {{xmzpa g} {xmzpb g}}

join cc [track $c6 0] {{xmc1 D}}
join nb [track $c6 1] {{xmc2 D}}
join vcp [track $c6 2] {{xmb5 D}}
join vcpx [track $c6 3] {{xmcp D}}
join xp [track $c6 4] {{xmxpa D} {xmxpb D}}
join zp [track $c6 5] {{xmzpa D} {xmzpb D}}
join x [track $c6 6] {{xmxpc D}}
join z [track $c6 7] {{xmzpc D}}

# compensation capacitor

set x_cap [expr {$x_link - 18.0}]
set y_cap $y_p1
box position [format %.3fum $x_cap] [format %.3fum $y_cap]
magic::gencell sg13g2::cap_cmim xcc w 16 l 16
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
    rect m3 [expr {$xv - 0.15}] $yv [expr {$xv + 0.15}] $yt
    via 2 $xv $yt
}

# links between channels

set x $x_link
foreach net {cc nb fa fb bp vcp vcpx x z} {
    set link($net) $x
    set x [expr {$x + 0.9}]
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

# outer substrate ring

set height [expr {$ring_p_top + 4.0}]
ring 0 0 $width $height psd psc 0.8

# drops of different nets that overlap

foreach a $vertical {
    foreach b $vertical {
        if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < 0.55
                && [lindex $a 2] < [lindex $b 3] && [lindex $b 2] < [lindex $a 3]} {
            puts stderr "overlap: $a $b"
        }
    }
}

# flat cell with ports

set pins [list \
    y1 m2 $span(y1,[format %.3f [track $c3 0]]) [track $c3 0] \
    y2 m2 $span(y2,[format %.3f [track $c3 1]]) [track $c3 1] \
    y3 m2 $span(y3,[format %.3f [track $c3 2]]) [track $c3 2] \
    x m2 $span(x,[format %.3f [track $c2 10]]) [track $c2 10] \
    xs m2 $span(xs,[format %.3f [track $c3 3]]) [track $c3 3] \
    z m2 $span(z,[format %.3f [track $c2 11]]) [track $c2 11] \
    cc m2 $span(cc,[format %.3f [track $c3 4]]) [track $c3 4] \
    za m2 $span(za,[format %.3f [track $c5 12]]) [track $c5 12] \
    px m2 $span(px,[format %.3f [track $c5 5]]) [track $c5 5] \
    pz m2 $span(pz,[format %.3f [track $c5 6]]) [track $c5 6] \
    nx m2 $span(nx,[format %.3f [track $c2 16]]) [track $c2 16] \
    nz m2 $span(nz,[format %.3f [track $c2 17]]) [track $c2 17] \
    nr m2 $span(nr,[format %.3f [track $c2 18]]) [track $c2 18] \
    ib m2 $span(ib,[format %.3f [track $c2 0]]) [track $c2 0] \
    ibx m2 $span(ibx,[format %.3f [track $c2 12]]) [track $c2 12] \
    vdd m1 [list [expr {$x_p + 3.0}] 0] $vdd_p \
    vss m1 {3.0 0} 0.4]

select top cell
flatten -nolabels ddcc
load ddcc
set index 1
foreach {net layer range y} $pins {
    set xl [lindex $range 0]
    box values [format %.3fum $xl] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$xl + 0.2}]] [format %.3fum [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}

# Magic leaves EXTBlock out of rppd, so a mask hint draws it over both rows.
# The hint reaches the GDS only, because Magic saves it empty in the .mag.
set hint {}
foreach {first last} {xrb1 xr34 xr12 xrcp} {
    lassign $reach($first) x1 y1
    lassign [lrange $reach($last) 2 3] x2 y2
    lappend hint [expr {$x1 - 0.2}] [expr {$y1 - 0.3}] [expr {$x2 + 0.2}] [expr {$y2 + 0.3}]
}
property MASKHINTS_EXTBLOCK $hint

select top cell
cd $out
save ddcc
gds write ddcc.gds
quit -noprompt
