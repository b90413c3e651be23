set out build/layout
file mkdir $out
file delete -force $out/wurx_lna.gds
drc off
units internal
snap internal
crashbackups stop
load wurx_lna -silent
box values 0 0 0 0

proc fail {message} {
    puts stderr "wurx_lna.tcl: $message"
    exit 1
}

proc u {value} { expr {round($value * 200.0)} }

# DRAWING PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via pads keep the wider enclosure on two opposite sides: across a diffusion column or a
# ring side (v), along a gate strip (h). Centres go on the grid first, so pads stay symmetric.
proc grid {value} { expr {round($value * 200.0) / 200.0} }

proc via1 {x y {orient v}} {
    set x [grid $x]
    set y [grid $y]
    square via1 $x $y 0.26
    if {$orient eq "v"} {
        set dx 0.13
        set dy 0.16
    } else {
        set dx 0.16
        set dy 0.13
    }
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}
proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    square metal2 $x $y 0.37
    square metal3 $x $y 0.37
    square via2 $x $y 0.28
}
proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    square metal3 $x $y 0.38
    square metal4 $x $y 0.38
    square via3 $x $y 0.32
}
proc m1m3 {x y {orient h}} { via1 $x $y $orient; via2 $x $y; square metal3 [grid $x] [grid $y] 0.4 }

# An unused gate contact gets a larger metal 1 pad for the minimum area rule.
proc gate_pad {x y side} {
    if {$side > 0} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.185}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.185}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# GENERATOR CELLS
# A generator that cuts or alters a request is a slip in the drawing, so every placed
# cell is checked against the parameters asked for.
proc place {name device x y params} {
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set bbox [select bbox]
    if {[llength $bbox] != 4} { fail "generator left no cell for $name" }
    set drawn [cellname property [instance list celldef $name] parameters]
    foreach {key value} $params {
        if {[dict exists $drawn $key] && [dict get $drawn $key] != $value} {
            fail "$name: $key $value asked, [dict get $drawn $key] drawn"
        }
    }
    select clear
    return [lmap value $bbox { expr {$value / 200.0} }]
}

# RISERS AND TRACKS
# Every net between groups runs on one metal 4 track of the channel. A device reaches it
# with a straight metal 3 riser from its strap, up from the lower row or down from the upper.
set risers {}
set tracks {}

proc riser {net x y {width 0.5}} {
    global risers
    lappend risers [list $net $x $y $width]
}

# Local metal 3 pieces that the riser check must also see
set segments {}
proc segment {net x y1 y2 {width 0.5}} {
    global segments
    lappend segments [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $width]
    vwire metal3 $x $y1 $y2 $width
}

proc net_of {name} { lindex [split $name @] 0 }

proc track_y {net} {
    global tracks
    if {![dict exists $tracks $net]} { fail "no track for $net" }
    dict get $tracks $net
}

# GUARD RINGS
proc ring {x1 y1 x2 y2 kind} {
    if {$kind eq "n"} {
        set params {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell}
    } else {
        set params {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_type psub}
    }
    set params [dict merge $sky130::ruleset $params {full_metal 1 viagl 100 viagr 100 viagt 0 viagb 0}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    box values [u $cx] [u $cy] [u $cx] [u $cy]
    sky130::guard_ring [expr {$x2 - $x1 - 0.17}] [expr {$y2 - $y1 - 0.17}] $params
}

set clear 0.8
set ring_width 0.17

# MOS DEVICE IN ITS OWN RING
# Even diffusion columns are terminal a (strap above the centre, out to the left), odd ones
# terminal b (below the centre, out to the right). Gates join on metal 1 strips at both ends.
proc mos {name type w l nf x0 y0 a b g bulk {b_local ""}} {
    global clear ring_width
    set kind [expr {$type eq "pfet" ? "n" : "p"}]
    set params [list w $w l $l nf $nf guard 0]
    set bbox [place $name sky130_fd_pr__${type}_01v8 [expr {$x0 + $ring_width + $clear}] [expr {$y0 + $ring_width + $clear}] $params]
    lassign $bbox bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set rx2 [expr {$bx2 + $clear + $ring_width}]
    set ry2 [expr {$by2 + $clear + $ring_width}]
    ring $x0 $y0 $rx2 $ry2 $kind

    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
    } else {
        set pitch [expr {$l == 0.15 ? 0.48 : $l + 0.29}]
    }
    set gate_y [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    set xa [expr {$x0 - 0.9}]
    set xb [expr {$rx2 + 0.9}]
    set swidth [expr {$nf == 1 ? 0.26 : 0.5}]

    if {$nf == 1} {
        set ya $cy
        set yb $cy
    } else {
        set ya [expr {$cy + $w / 4.0}]
        set yb [expr {$cy - $w / 4.0}]
    }
    set first_b 1e9
    set last_a -1e9
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            via1 $x $ya
            set last_a [expr {max($last_a, $x)}]
        } else {
            via1 $x $yb
            set first_b [expr {min($first_b, $x)}]
        }
    }
    hwire metal2 [expr {$xa - 0.25}] [expr {$last_a + 0.13}] $ya $swidth
    hwire metal2 [expr {$first_b - 0.13}] [expr {$xb + 0.25}] $yb $swidth
    via2 $xa $ya
    via2 $xb $yb
    riser $a $xa $ya
    if {$b_local eq ""} {
        riser $b $xb $yb
    } else {
        {*}$b_local $b $xb $yb
    }

    if {$nf == 1} {
        m1m3 $cx [expr {$cy + $gate_y}]
        gate_pad $cx [expr {$cy - $gate_y}] -1
        riser $g $cx [expr {$cy + $gate_y}]
    } else {
        set g0 [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
        set gn [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $pitch}]
        foreach side {1 -1} vertical {up down} {
            hwire metal1 [expr {$g0 - 0.145}] [expr {$gn + 0.145}] [expr {$cy + $side * $gate_y}] 0.23
            m1m3 $g0 [expr {$cy + $side * $gate_y}]
        }
        segment $g $g0 [expr {$cy - $gate_y}] [expr {$cy + $gate_y}] 0.4
        riser $g $g0 [expr {$cy - $gate_y}]
    }

    set ring_x [expr {$x0 + $ring_width / 2.0}]
    if {$a eq $bulk} {
        via1 $ring_x $ya
    } else {
        set ring_y [expr {$ry2 - 0.6}]
        m1m3 $ring_x $ring_y v
        riser $bulk $ring_x $ring_y
    }
    return [expr {$rx2 + 3.0}]
}

# POLY RESISTOR IN ITS OWN RING
# Top contact rises straight up, bottom contact leaves to the right on metal 2.
proc res {name device l x0 y0 top bottom} {
    set params [list l $l nx 1 guard 1 viagl 100 viagr 100]
    set bbox [place $name $device $x0 $y0 $params]
    lassign $bbox bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set pad [expr {$l / 2.0 + 0.9975}]
    set ring_x [expr {$bx2 - 0.265}]
    m1m3 $cx [expr {$cy + $pad}]
    riser $top $cx [expr {$cy + $pad}]
    set xb [expr {$bx2 + 0.9}]
    via1 $cx [expr {$cy - $pad}]
    hwire metal2 [expr {$cx - 0.13}] [expr {$xb + 0.25}] [expr {$cy - $pad}] 0.4
    via2 $xb [expr {$cy - $pad}]
    riser $bottom $xb [expr {$cy - $pad}]
    if {$bottom eq "vss"} {
        via1 $ring_x [expr {$cy - $pad}]
    } else {
        set ring_y [expr {$by2 - 0.9}]
        m1m3 [expr {$bx1 + 0.265}] $ring_y v
        riser vss [expr {$bx1 + 0.265}] $ring_y
    }
    return [expr {$bx2 + 3.0}]
}

# LOWER ROW
# Control buffers, bias, CG and CS stages and the trim drivers, all with their rings at y = 0.
set x 2.0
foreach {name type w l nf a b g bulk} {
    XMen_bn  nfet 0.42 0.15 1 vss en_b en vss
    XMen_bp  pfet 1    0.15 1 vdd en_b en vdd
    XMen_n   nfet 1    0.15 1 vss en_buf en_b vss
    XMen_p   pfet 2    0.15 1 vdd en_buf en_b vdd
    XMst_bn  nfet 0.42 0.15 1 vss settle_b settle vss
    XMst_bp  pfet 1    0.15 1 vdd settle_b settle vdd
    XMst_n   nfet 0.42 0.15 1 vss settle_buf settle_b vss
    XMst_p   pfet 1    0.15 1 vdd settle_buf settle_b vdd
    XMref_off nfet 0.42 0.15 1 vss ib_cs en_b vss
    XMmir_a  nfet 20   2    1 vss ib_cs ib_cs vss
    XMmir_b  nfet 20   2    1 vss pg_cs ib_cs vss
    XMmir_c  pfet 40   1    1 vdd pg_cs pg_cs vdd
    XMmir_off pfet 1   0.35 1 vdd pg_cs en_buf vdd
    XMmir_d  pfet 40   1    8 vdd vb_cs pg_cs vdd
    XMdio_off nfet 0.42 0.15 1 vss vb_cs en_b vss
    XMgb_short nfet 0.42 0.15 1 g_cs vb_cs settle_buf vss
} {
    set x [mos $name $type $w $l $nf $x 0 $a $b $g $bulk]
}
set x [res XRgb sky130_fd_pr__res_high_po_0p69 41.35 $x 0 g_cs vb_cs]

# CG STAGE WITH DUMMIES
# One dummy finger each side, on vss. The left one ties on its lower strap and bottom gate
# contact, the right one on its upper strap and top gate contact, clear of the CG straps.
proc cg_stage {x0 y0} {
    global clear ring_width
    set w 5.33
    set l 0.25
    set dev_x [expr {$x0 + $ring_width + $clear}]
    set dev_y [expr {$y0 + $ring_width + $clear}]
    set left [place XMcg_dl sky130_fd_pr__nfet_01v8 $dev_x $dev_y [list w $w l $l nf 1 guard 0]]
    set main [place XMcg sky130_fd_pr__nfet_01v8 [expr {[lindex $left 2] + 0.27}] $dev_y [list w $w l $l nf 15 guard 0]]
    set right [place XMcg_dr sky130_fd_pr__nfet_01v8 [expr {[lindex $main 2] + 0.27}] $dev_y [list w $w l $l nf 1 guard 0]]
    set rx2 [expr {[lindex $right 2] + $clear + $ring_width}]
    set ry2 [expr {[lindex $main 3] + $clear + $ring_width}]
    ring $x0 $y0 $rx2 $ry2 p

    set cy [expr {([lindex $main 1] + [lindex $main 3]) / 2.0}]
    set cx [expr {([lindex $main 0] + [lindex $main 2]) / 2.0}]
    set pitch [expr {$l + 0.29}]
    set ya [expr {$cy + $w / 4.0}]
    set yb [expr {$cy - $w / 4.0}]
    set gate_y [expr {$w / 2.0 + 0.275}]
    set xa [expr {$x0 - 1.3}]
    set xb [expr {$rx2 + 0.9}]
    for {set i 0} {$i <= 15} {incr i} {
        set x [expr {$cx + ($i - 7.5) * $pitch}]
        via1 $x [expr {$i % 2 == 0 ? $ya : $yb}]
    }
    hwire metal2 [expr {$xa - 0.25}] [expr {$cx + 7 * $pitch}] $ya 0.6
    hwire metal2 [expr {$cx - 7 * $pitch}] [expr {$xb + 0.25}] $yb 0.6
    via2 $xa $ya
    via2 $xb $yb
    riser rf_in $xa $ya 0.8
    riser out_cg $xb $yb 0.8

    set g0 [expr {$cx - 7 * $pitch}]
    set gn [expr {$cx + 7 * $pitch}]
    foreach side {1 -1} vertical {up down} {
        hwire metal1 [expr {$g0 - 0.145}] [expr {$gn + 0.145}] [expr {$cy + $side * $gate_y}] 0.23
        m1m3 $g0 [expr {$cy + $side * $gate_y}]
    }
    segment vg_cg $g0 [expr {$cy - $gate_y}] [expr {$cy + $gate_y}] 0.4
    riser vg_cg $g0 [expr {$cy - $gate_y}]

    foreach {box y side} [list $left $yb -1 $right $ya 1] {
        set dx [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
        set c1 [expr {$dx - $pitch / 2.0}]
        set c2 [expr {$dx + $pitch / 2.0}]
        via1 $c1 $y
        via1 $c2 $y
        via1 $dx [expr {$cy + $side * $gate_y}] h
        gate_pad $dx [expr {$cy - $side * $gate_y}] [expr {-$side}]
        vwire metal2 $dx $y [expr {$cy + $side * ($gate_y + 0.13)}] 0.26
        if {$side < 0} {
            hwire metal2 [expr {$x0 - 0.05}] [expr {$c2 + 0.13}] $y 0.4
            via1 [expr {$x0 + $ring_width / 2.0}] $y
        } else {
            hwire metal2 [expr {$c1 - 0.13}] [expr {$rx2 + 0.05}] $y 0.4
            via1 [expr {$rx2 - $ring_width / 2.0}] $y
        }
    }
    m1m3 [expr {$x0 + $ring_width / 2.0}] [expr {$ry2 - 0.6}] v
    riser vss [expr {$x0 + $ring_width / 2.0}] [expr {$ry2 - 0.6}] 0.8
    return [expr {$rx2 + 3.0}]
}

# CS DEVICE AND BIAS DIODE
# 74 CS and 8 diode fingers of 5 um interdigitated in one row, a dummy at each end.
proc cs_array {x0 y0} {
    global clear ring_width
    set w 5
    set count 84
    set pitch 1.04
    set dio {}
    foreach k {0 1 2 3 4 5 6 7} { lappend dio [expr {1 + int(($k + 0.5) * 82 / 8.0)}] }
    set dev_x [expr {$x0 + $ring_width + $clear}]
    set dev_y [expr {$y0 + $ring_width + $clear}]
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i == 0 || $i == $count - 1} {
            set kind dummy
        } elseif {[lsearch $dio $i] >= 0} {
            set kind dio
        } else {
            set kind cs
        }
        set bbox [place XMcs_u$i sky130_fd_pr__nfet_01v8 [expr {$dev_x + $i * $pitch}] $dev_y [list w $w l 0.15 nf 1 guard 0]]
        lappend units [list $kind [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]]
    }
    set rx2 [expr {[lindex $bbox 2] + $clear + $ring_width}]
    set ry2 [expr {[lindex $bbox 3] + $clear + $ring_width}]
    set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    ring $x0 $y0 $rx2 $ry2 p

    set y_vss [expr {$cy + 1.5}]
    set y_csd $cy
    set y_vb [expr {$cy - 1.5}]
    set gate_y [expr {$w / 2.0 + 0.275}]
    set x_vss [expr {$x0 - 0.9}]
    set x_vb [expr {$x0 - 2.4}]
    set x_csd [expr {$rx2 + 0.9}]
    set first_cs 1e9
    set last_cs -1e9
    set first_dio 1e9
    set last_dio -1e9
    foreach unit $units {
        lassign $unit kind x
        set c1 [expr {$x - 0.22}]
        set c2 [expr {$x + 0.22}]
        via1 $c1 $y_vss
        switch $kind {
            dummy {
                via1 $c2 $y_vss
                via1 $x [expr {$cy + $gate_y}] h
                gate_pad $x [expr {$cy - $gate_y}] -1
                vwire metal2 $x $y_vss [expr {$cy + $gate_y + 0.13}] 0.26
            }
            cs {
                via1 $c2 $y_csd
                via1 $x [expr {$cy + $gate_y}] h
                gate_pad $x [expr {$cy - $gate_y}] -1
                set first_cs [expr {min($first_cs, $x)}]
                set last_cs [expr {max($last_cs, $x)}]
            }
            dio {
                via1 $c2 $y_vb
                via1 $x [expr {$cy - $gate_y}] h
                gate_pad $x [expr {$cy + $gate_y}] 1
                set first_dio [expr {min($first_dio, $x)}]
                set last_dio [expr {max($last_dio, $x)}]
            }
        }
    }
    set last_x [lindex $units end 1]
    hwire metal2 [expr {$x_vss - 0.4}] [expr {$last_x + 0.35}] $y_vss 0.8
    hwire metal2 [expr {$first_cs - 0.35}] [expr {$x_csd + 0.4}] $y_csd 0.8
    hwire metal2 [expr {$x_vb - 0.25}] [expr {$last_dio + 0.35}] $y_vb 0.5
    hwire metal2 [expr {$first_cs - 0.15}] [expr {$last_cs + 0.15}] [expr {$cy + $gate_y}] 0.3
    hwire metal2 [expr {$first_dio - 0.15}] [expr {$last_dio + 0.15}] [expr {$cy - $gate_y}] 0.3
    vwire metal2 $first_dio [expr {$cy - $gate_y}] $y_vb 0.26
    via1 [expr {$x0 + $ring_width / 2.0}] $y_vss
    via2 $x_vss $y_vss
    via2 $x_csd $y_csd
    via2 $x_vb $y_vb
    riser vss $x_vss $y_vss 0.8
    riser cs_d $x_csd $y_csd 0.8
    riser vb_cs $x_vb $y_vb
    set x_g [lindex $units 42 1]
    via2 $x_g [expr {$cy + $gate_y}]
    riser g_cs $x_g [expr {$cy + $gate_y}]
    return [expr {$rx2 + 3.0}]
}

set x [cg_stage [expr {$x + 0.6}] 0]
set x [res XRsink sky130_fd_pr__res_high_po_5p73 4.54 $x 0 rf_in vss]
set x [expr {$x + 1.5}]
set x [cs_array $x 0]

foreach {name type w l nf a b g bulk} {
    XMcas    nfet 10   0.15 12 cs_d out_cs cas_g vss
    XMcas_n  nfet 1    0.15 1 vss cas_g en_b vss
    XMcas_p  pfet 4    0.15 1 vdd cas_g en_b vdd
} {
    set x [mos $name $type $w $l $nf $x 0 $a $b $g $bulk]
}

foreach bit {0 1 2 3} {
    foreach {name type w l a b g} [list \
        XMt${bit}_i  nfet 0.42 0.15 vss trim${bit}_b trim${bit} \
        XMt${bit}_ip pfet 1    0.15 vdd trim${bit}_b trim${bit} \
        XMt${bit}_nb nfet 0.84 0.15 vss t${bit}_mid trim${bit}_b \
        XMt${bit}_na nfet 0.84 0.15 t${bit}_mid sw${bit} en_buf \
        XMt${bit}_pa pfet 1    0.15 vdd sw${bit} en_buf \
        XMt${bit}_pb pfet 1    0.15 vdd sw${bit} trim${bit}_b] {
        set bulk [expr {$type eq "pfet" ? "vdd" : "vss"}]
        set x [mos $name $type $w $l 1 $x 0 $a $b $g $bulk]
    }
}

# CHANNEL
# The upper row sits over the lower one, so its risers come down across the channel. The
# lower row reaches ground and supply at the bottom and the upper row its own pair at the
# top (vss@top, vdd@top), joined at both ends. Nets that only the lower row reaches go low
# in order of appearance, then the CS path and the nets of the upper row. The channel runs on metal 4 over
# the lower row itself, whose metal 3 pieces are all in the riser check.
select top cell
set lower_top [expr {[lindex [select bbox] 3] / 200.0}]
select clear
set power_nets {vss vdd vss@top vdd@top}
set wide_nets {rf_in out_cg out_cs cs_d}
set upper_nets {vb_cs cs_d vg_cg rf_in out_cg out_cs cas_g sw3 sw2 sw1 sw0 g_cs}
set order {vss vdd}
foreach item $risers {
    set net [lindex $item 0]
    if {[lsearch $order $net] < 0 && [lsearch $upper_nets $net] < 0 && $net ne "vdd"} { lappend order $net }
}
lappend order {*}$upper_nets vdd@top vss@top
set channel_y 4.0
set y $channel_y
set track_width {}
foreach net $order {
    set width [expr {[lsearch $power_nets $net] >= 0 ? 2.0 : ([lsearch $wide_nets $net] >= 0 ? 0.8 : 0.5)}]
    set y [expr {$y + $width / 2.0}]
    dict set tracks $net $y
    dict set track_width $net $width
    set y [expr {$y + $width / 2.0 + 0.5}]
}
set upper_y [expr {max($y, $lower_top) + 2.0}]

# DECOUPLING AND COUPLING CAPACITORS
# Bottom plates rise down from their lower edge; top plates join on a metal 4 bar above the
# group and come down in the gap before the group's first unit.
proc cap_group {group top bottom size count x} {
    global upper_y
    set x [expr {$x + 2.5}]
    set gap_x $x
    set x [expr {$x + 2.5}]
    set bar_y [expr {$upper_y + 30.0}]
    foreach unit [lrange {A B C D} 0 [expr {$count - 1}]] {
        set cbox [place $group$unit sky130_fd_pr__cap_mim_m3_1 $x $upper_y [list w $size l $size]]
        lassign $cbox cx1 cy1 cx2 cy2
        set plate_x [expr {$cx1 + 0.4 + $size / 2.0}]
        vwire metal4 $plate_x [expr {($cy1 + $cy2) / 2.0}] [expr {$bar_y + 0.5}] 1.0
        riser $bottom [expr {($cx1 + $cx2) / 2.0 - 3.0}] [expr {$cy1 + 0.2}] 0.8
        set x [expr {$cx2 + 3.0}]
    }
    hwire metal4 [expr {$gap_x - 0.5}] [expr {$x - 3.0}] $bar_y 1.0
    via3 $gap_x $bar_y
    vwire metal3 $gap_x $upper_y $bar_y 0.8
    riser $top $gap_x $upper_y 0.8
    return $x
}

# UPPER ROW
# CG gate decoupling over the bias devices, the coupling capacitors over the CG and CS stages,
# then the load array with its switches and the cascode gate decoupling.
set cap_x 0.0
set array_gap 6.0
set switch_gap 5.17
set switch_drop -6.8
set x [cap_group XCcg vg_cg vss@top 22.5 4 $cap_x]
set x [cap_group XCc rf_in g_cs 25 4 $x]

# LOAD ARRAY AND TRIM SWITCHES
# 45 units in one array: dummy, Rcs 10, Rcg 9, Rcs 9, leg3 8, leg2 4, leg1 2, leg0 1, dummy.
# Rcg sits between the two Rcs halves, so both share one centroid.
set xb0 [expr {$x + $array_gap}]
set unit_l 6.72
set bbox [place XRload sky130_fd_pr__res_high_po_0p69 $xb0 $upper_y [list l $unit_l nx 45 guard 1 viagl 100 viagr 100]]
lassign $bbox ax1 ay1 ax2 ay2
set acx [expr {($ax1 + $ax2) / 2.0}]
set acy [expr {($ay1 + $ay2) / 2.0}]
set pad [expr {$unit_l / 2.0 + 0.9975}]
set top_y [expr {$acy + $pad}]
set bottom_y [expr {$acy - $pad}]
proc bar_x {k} { global acx; expr {$acx + ($k - 22) * 1.17} }
set roles {}
lappend roles dummy
foreach k [lrepeat 10 0] { lappend roles rcs }
foreach k [lrepeat 9 0] { lappend roles rcg }
foreach k [lrepeat 9 0] { lappend roles rcs }
foreach k [lrepeat 8 0] { lappend roles leg3 }
foreach k [lrepeat 4 0] { lappend roles leg2 }
foreach k [lrepeat 2 0] { lappend roles leg1 }
lappend roles leg0 dummy

set y_cs [expr {$bottom_y + 0.45}]
set y_cg [expr {$bottom_y - 0.55}]
foreach k {0 44} side {1 -1} {
    set x [bar_x $k]
    set ring_x [expr {$k == 0 ? $ax1 + 0.265 : $ax2 - 0.265}]
    foreach y [list $top_y $y_cg] {
        via1 $x $y
        via1 $ring_x $y
        hwire metal2 [expr {min($x, $ring_x) - 0.13}] [expr {max($x, $ring_x) + 0.13}] $y 0.4
    }
}
via2 [bar_x 0] $y_cg
riser vss@top [bar_x 0] $y_cg 0.8

for {set k 1} {$k <= 43} {incr k} {
    set role [lindex $roles $k]
    via1 [bar_x $k] $top_y
    via1 [bar_x $k] [expr {$role eq "rcg" ? $y_cg : $y_cs}]
}
hwire metal2 [expr {[bar_x 1] - 0.3}] [expr {[bar_x 28] + 0.3}] $top_y 0.6
hwire metal2 [expr {[bar_x 1] - 0.3}] [expr {[bar_x 43] + 0.3}] $y_cs 0.5
hwire metal2 [expr {[bar_x 11] - 0.3}] [expr {[bar_x 19] + 0.3}] $y_cg 0.5
set leg_x {}
foreach {leg first last riser_k} {leg3 29 36 32 leg2 37 40 38 leg1 41 42 41 leg0 43 43 43} {
    hwire metal2 [expr {[bar_x $first] - 0.3}] [expr {[bar_x $last] + 0.3}] $top_y 0.6
    via2 [bar_x $riser_k] $top_y
    dict set leg_x $leg [bar_x $riser_k]
}
foreach k {5 25} {
    via2 [bar_x $k] $y_cs
    riser out_cs [bar_x $k] $y_cs 0.8
}
via2 [bar_x 15] $y_cg
riser out_cg [bar_x 15] $y_cg 0.8
foreach k {10.5 19.5} {
    via2 [bar_x $k] $top_y
    riser vdd@top [bar_x $k] $top_y 0.8
}

# The switches stand in a row right of the array, the MSB next to its leg. Each drain runs on
# its own metal 2 jog just above the array to the strap of its leg. The jogs pass through the
# switches between their source and drain straps, so the LSB switch, whose single strap sits
# at its centre, goes last.
proc leg_jog {net x y} {
    global leg_x ay2 top_y
    set jog_y [expr {$ay2 + 0.8 + 0.9 * [string index $net end]}]
    segment $net $x $y $jog_y
    via2 $x $jog_y
    set to [dict get $leg_x $net]
    hwire metal2 [expr {min($x, $to) - 0.2}] [expr {max($x, $to) + 0.2}] $jog_y 0.4
    via2 $to $jog_y
    # A short jog would leave a metal 3 notch between its two segments.
    if {abs($x - $to) < 1.5} { hwire metal3 [expr {min($x, $to)}] [expr {max($x, $to)}] $jog_y 0.5 }
    segment $net $to $jog_y $top_y
}
set x [expr {$ax2 + $switch_gap}]
foreach {name w nf bit} {XMsw3 20 8 3 XMsw2 20 4 2 XMsw1 20 2 1 XMsw0 20 1 0} {
    set x [mos $name pfet $w 0.15 $nf $x [expr {$ay2 + $switch_drop}] vdd@top leg$bit sw$bit vdd@top leg_jog]
}
set upper_end [expr {max($x, $ax2 + 4.0)}]

set x [cap_group XCcas cas_g vss@top 22.6 2 $upper_end]

# POWER JOINS
# Each pair of power tracks meets on risers beyond both ends of the rows.
set right 0
foreach item $risers { set right [expr {max($right, [lindex $item 1])}] }
foreach net {vss vdd} offset {1.0 2.5} {
    foreach join_x [list [expr {-$offset}] [expr {$right + $offset + 0.5}]] {
        riser $net $join_x [track_y $net@top] 0.8
        riser $net@top $join_x [track_y $net] 0.8
    }
}

# RISER CHECK
# Two risers of different nets must keep metal 3 spacing wherever their spans overlap.
set spans {}
foreach item $risers {
    lassign $item net x y width
    set ty [track_y $net]
    lappend spans [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $width]
}
set spans [concat $spans $segments]
set clashes 0
foreach one $spans {
    lassign $one net1 x1 lo1 hi1 w1
    foreach two $spans {
        lassign $two net2 x2 lo2 hi2 w2
        if {[net_of $net1] eq [net_of $net2] || $x1 > $x2} continue
        if {abs($x1 - $x2) < ($w1 + $w2) / 2.0 + 0.35 && $lo1 < $hi2 + 0.5 && $lo2 < $hi1 + 0.5} {
            puts stderr "riser clash: $net1 at $x1 and $net2 at $x2"
            incr clashes
        }
    }
}
if {$clashes} { fail "$clashes riser clashes" }

# RISERS AND TRACKS
set extent {}
foreach item $risers {
    lassign $item net x y width
    set ty [track_y $net]
    set tw [dict get $track_width $net]
    vwire metal3 $x $y $ty $width
    square metal3 $x $ty [expr {max($width, 0.45)}]
    if {$width > 0.5} {
        rect via3 [expr {$x - $width / 2.0 + 0.02}] [expr {$ty - min($tw, $width) / 2.0 + 0.02}] [expr {$x + $width / 2.0 - 0.02}] [expr {$ty + min($tw, $width) / 2.0 - 0.02}]
    } else {
        via3 $x $ty
    }
    if {![dict exists $extent $net]} { dict set extent $net [list $x $x] }
    lassign [dict get $extent $net] lo hi
    dict set extent $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}
dict for {net span} $extent {
    lassign $span lo hi
    hwire metal4 [expr {$lo - 0.6}] [expr {$hi + 0.6}] [track_y $net] [dict get $track_width $net]
}

# LABELS
set ports {rf_in out_cg out_cs vg_cg ib_cs trim0 trim1 trim2 trim3 en settle vdd vss}
set probes {g_cs cs_d cas_g vb_cs}
foreach net [concat $ports $probes] {
    set x [lindex [dict get $extent $net] 0]
    set y [track_y $net]
    box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    label $net c metal4
    if {[lsearch $ports $net] >= 0} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
set bbox [select bbox]
puts "wurx_lna: [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] x [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] um"
select clear

gds write $out/wurx_lna.gds
quit -noprompt
