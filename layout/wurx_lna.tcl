# SIZES
# Finger, unit and capacitor counts follow ip/wurx_lna.spice; each is a one-line change here.
set cs_fingers 45
set cg_fingers 15
set diode_fingers 4
set rcg_units 14
set rcs_units 26
set cas_fingers 22
set trim_unit 3.2                ;# side of one phase-trim MIM unit, um
set cpg_size 7.6                 ;# side of XCpg, um
set sink_l 3.85

set finger_w 5.33
set finger_l 0.25
set unit_l 10.45
set leg_l 8.04
set leg_units {3 8 2 4 1 2 0 1}

# DC CURRENTS AND LIMITS
# Currents in mA. Limits at 90 C from the kit's technology LEF, in mA/um of width or mA a cut.
set current [dict create cs 4.5 cg 1.5 rcg 1.5 rcs 4.5 diode 0.4 supply 6.5 leg 1.0]
set density [dict create metal1 2.8 metal2 2.8 metal3 6.8 metal4 6.8]
set cut_limit [dict create via1 0.29 via2 0.48 via3 0.48]
set margin 2.0
set unit_limit 0.18              ;# mA a load unit, from the schematic

# Sheet resistance in ohm/sq and ohm a cut, nominal extraction style of the kit's Magic technology
set sheet [dict create metal1 0.125 metal2 0.125 metal3 0.047 metal4 0.047]
set cut_ohm [dict create via1 4.5 via2 3.41 via3 3.41]

set out build/layout
file mkdir $out
file delete -force $out/wurx_lna.gds $out/wurx_lna.lef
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
proc grid {value} { expr {round($value * 200.0) / 200.0} }

# DRAWING PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via pads keep the wider enclosure on two opposite sides: across a diffusion column or a
# ring side (v), along a gate strip (h). Centres go on the grid first, so pads stay symmetric.
proc via1 {x y {orient v} {cuts 1}} {
    set x [grid $x]
    set y [grid $y]
    set long [expr {0.13 + ($cuts - 1) * 0.16}]
    if {$orient eq "v"} {
        rect via1 [expr {$x - 0.13}] [expr {$y - $long}] [expr {$x + 0.13}] [expr {$y + $long}]
        set dx 0.13
        set dy [expr {$long + 0.03}]
    } else {
        rect via1 [expr {$x - $long}] [expr {$y - 0.13}] [expr {$x + $long}] [expr {$y + 0.13}]
        set dx [expr {$long + 0.03}]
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

# VIA ARRAYS SIZED FOR CURRENT
# Magic cuts a large via rectangle into an array (border, cut and space from the kit's
# cifoutput rules); the metals around it are widened to keep the enclosure of a single via.
set via_rule [dict create \
    via1 {lower metal1 upper metal2 border 0.055 cut 0.15 space 0.17 grow 0.03} \
    via2 {lower metal2 upper metal3 border 0.04 cut 0.2 space 0.2 grow 0.045} \
    via3 {lower metal3 upper metal4 border 0.06 cut 0.2 space 0.2 grow 0.03}]

proc cut_count {via length} {
    global via_rule
    set rule [dict get $via_rule $via]
    set pitch [expr {[dict get $rule cut] + [dict get $rule space]}]
    expr {max(0, int(floor(($length - 2 * [dict get $rule border] + [dict get $rule space]) / $pitch + 1e-6)))}
}

proc cuts_for {via current} {
    global margin cut_limit
    expr {max(1, int(ceil($margin * $current / [dict get $cut_limit $via] - 1e-9)))}
}

proc width_for {layer current {least 0.3}} {
    global margin density
    expr {max($least, ceil(100.0 * $margin * $current / [dict get $density $layer]) / 100.0)}
}

proc via_array {via x1 y1 x2 y2 {current 0}} {
    global via_rule
    set rule [dict get $via_rule $via]
    set x1 [grid $x1]
    set y1 [grid $y1]
    set x2 [grid $x2]
    set y2 [grid $y2]
    set cuts [expr {[cut_count $via [expr {$x2 - $x1}]] * [cut_count $via [expr {$y2 - $y1}]]}]
    if {$cuts < [cuts_for $via $current]} {
        fail "$via array at ([format %.2f $x1], [format %.2f $y1]): $cuts cuts for $current mA"
    }
    set grow [dict get $rule grow]
    foreach layer [list [dict get $rule lower] [dict get $rule upper]] {
        rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    rect $via $x1 $y1 $x2 $y2
    return $cuts
}

# A via array centred at x, y, wide enough across and as long as needed along the other axis
proc via_block {via x y across current {axis v}} {
    global via_rule
    set rule [dict get $via_rule $via]
    set pitch [expr {[dict get $rule cut] + [dict get $rule space]}]
    set across_cuts [cut_count $via $across]
    if {$across_cuts < 1} { fail "$via block at ($x, $y) too narrow" }
    set rows [expr {int(ceil(double([cuts_for $via $current]) / $across_cuts))}]
    set along [expr {2 * [dict get $rule border] + $rows * [dict get $rule cut] + ($rows - 1) * [dict get $rule space]}]
    set half_a [expr {$across / 2.0}]
    set half_l [expr {$along / 2.0}]
    if {$axis eq "v"} {
        via_array $via [expr {$x - $half_a}] [expr {$y - $half_l}] [expr {$x + $half_a}] [expr {$y + $half_l}] $current
    } else {
        via_array $via [expr {$x - $half_l}] [expr {$y - $half_a}] [expr {$x + $half_l}] [expr {$y + $half_a}] $current
    }
    return $along
}

# A strap on several metals, joined by via arrays along its whole length
proc stack {layers x1 x2 y width} {
    set half [expr {$width / 2.0}]
    foreach layer $layers { hwire $layer $x1 $x2 $y $width }
    foreach {lower upper via} {metal2 metal3 via2 metal3 metal4 via3} {
        if {[lsearch $layers $lower] >= 0 && [lsearch $layers $upper] >= 0} {
            rect $via [expr {$x1 + 0.1}] [expr {$y - $half + 0.1}] [expr {$x2 - 0.1}] [expr {$y + $half - 0.1}]
        }
    }
}

# A riser wide enough for the via3 cuts its current needs across its track
proc riser_width_for {net current} {
    set track [expr {[lsearch {vss vdd vss@top vdd@top} $net] >= 0 ? 2.0 : 0.5}]
    set along [cut_count via3 [expr {$track - 0.04}]]
    set across [expr {int(ceil(double([cuts_for via3 $current]) / $along))}]
    expr {max([width_for metal3 $current 0.5], 0.12 + 0.4 * $across - 0.2 + 0.1)}
}

proc check_width {what layer width current} {
    global margin density
    if {$width * [dict get $density $layer] < $margin * $current - 1e-9} {
        fail "$what: $width um of $layer for $current mA"
    }
}

# GENERATOR CELLS
# A generator that cuts or alters a request is a slip in the drawing, so every placed
# cell is checked against the parameters asked for.
set mos_fingers 0
proc place {name device x y params} {
    global mos_fingers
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
    if {[string match *fet* $device]} { incr mos_fingers [dict get $params nf] }
    select clear
    return [lmap value $bbox { expr {$value / 200.0} }]
}

# METAL 3 BOOKKEEPING
# Risers run from a device to its net's metal 4 track. Every other metal 3 piece between
# devices is a block; the clash check compares all of them.
set risers {}
set blocks {}
set tracks {}

proc riser {net x y {width 0.5} {current 0}} {
    global risers
    lappend risers [list $net $x $y $width $current]
}

proc block {net x1 y1 x2 y2} {
    global blocks
    lappend blocks [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    rect metal3 $x1 $y1 $x2 $y2
}

proc segment {net x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    block $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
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
# terminal b (below the centre, out to the right). Gates join on metal 1 strips at both ends
# and on a metal 1 piece left of the first column.
# A terminal leaves on a riser unless opts names a procedure for it (local_a, local_b), which
# then continues on metal 3 from the exit via. opts current (mA) sizes straps and vias.
proc opt {opts key default} { expr {[dict exists $opts $key] ? [dict get $opts $key] : $default} }

proc mos {name type w l nf x0 y0 a b g bulk {opts {}}} {
    global clear ring_width
    set current [opt $opts current 0]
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
    set swidth [expr {$nf == 1 ? 0.26 : max(0.5, [width_for metal2 $current])}]
    set riser_width [riser_width_for $a $current]

    if {$nf == 1} {
        set ya $cy
        set yb $cy
    } else {
        set ya [expr {$cy + $w / 4.0}]
        set yb [expr {$cy - $w / 4.0}]
    }
    set cuts_a [cuts_for via1 [expr {$current / ($nf / 2 + 1)}]]
    set cuts_b [cuts_for via1 [expr {$current / (($nf + 1) / 2)}]]
    set first_b 1e9
    set last_a -1e9
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            via1 $x $ya v $cuts_a
            set last_a [expr {max($last_a, $x)}]
        } else {
            via1 $x $yb v $cuts_b
            set first_b [expr {min($first_b, $x)}]
        }
    }
    hwire metal2 [expr {$xa - 0.25}] [expr {$last_a + 0.13}] $ya $swidth
    hwire metal2 [expr {$first_b - 0.13}] [expr {$xb + 0.25}] $yb $swidth
    foreach net [list $a $b] x [list $xa $xb] y [list $ya $yb] key {local_a local_b} {
        if {$current > 0} {
            via_block via2 $x $y $riser_width $current
        } else {
            via2 $x $y
        }
        if {[dict exists $opts $key]} {
            {*}[dict get $opts $key] $net $x $y
        } else {
            riser $net $x $y $riser_width $current
        }
    }

    # The gate leaves from its lower contact, so no riser crosses the channel above a tall device.
    if {$nf == 1} {
        m1m3 $cx [expr {$cy - $gate_y}]
        gate_pad $cx [expr {$cy + $gate_y}] 1
        riser $g $cx [expr {$cy - $gate_y}]
    } else {
        set g0 [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
        set gn [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $pitch}]
        set join_x [expr {$cx - $nf / 2.0 * $pitch - 0.5}]
        foreach side {1 -1} {
            hwire metal1 [expr {$join_x - 0.115}] [expr {$gn + 0.145}] [expr {$cy + $side * $gate_y}] 0.23
        }
        vwire metal1 $join_x [expr {$cy - $gate_y - 0.115}] [expr {$cy + $gate_y + 0.115}] 0.23
        m1m3 $g0 [expr {$cy - $gate_y}]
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
    return [list $x0 $y0 $rx2 $ry2]
}

# POLY RESISTOR IN ITS OWN RING
# Top contact rises straight up or down, bottom contact leaves to the right on metal 2.
proc res {name device l x0 y0 top bottom {opts {}}} {
    set current [opt $opts current 0]
    set params [list l $l nx 1 guard 1 viagl 100 viagr 100]
    set bbox [place $name $device $x0 $y0 $params]
    lassign $bbox bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set pad [expr {$l / 2.0 + 0.9975}]
    set half [expr {($bx2 - $bx1) / 2.0 - 1.1}]
    set ring_x [expr {$bx2 - 0.265}]
    set top_y [expr {$cy + $pad}]
    set bottom_y [expr {$cy - $pad}]
    set riser_width [riser_width_for $top $current]
    if {$current > 0} {
        via_array via1 [expr {$cx - $half}] [expr {$top_y - 0.55}] [expr {$cx + $half}] [expr {$top_y + 0.55}] $current
        via_array via2 [expr {$cx - $half}] [expr {$top_y - 0.55}] [expr {$cx + $half}] [expr {$top_y + 0.55}] $current
        via_array via1 [expr {$cx - $half}] [expr {$bottom_y - 0.55}] [expr {$cx + $half}] [expr {$bottom_y + 0.55}] $current
    } else {
        m1m3 $cx $top_y
        via1 $cx $bottom_y
    }
    riser $top $cx $top_y $riser_width $current
    set xb [expr {$bx2 + 0.9}]
    hwire metal2 [expr {$cx - 0.13}] [expr {$xb + 0.25}] $bottom_y [expr {max(0.4, [width_for metal2 $current])}]
    if {$current > 0} {
        via_block via2 $xb $bottom_y $riser_width $current
    } else {
        via2 $xb $bottom_y
    }
    if {[dict exists $opts local_bottom]} {
        {*}[dict get $opts local_bottom] $bottom $xb $bottom_y
    } else {
        riser $bottom $xb $bottom_y $riser_width $current
    }
    if {$bottom eq "vss"} {
        via1 $ring_x $bottom_y
    } else {
        set ring_y [expr {$by2 - 0.9}]
        m1m3 [expr {$bx1 + 0.265}] $ring_y v
        riser [opt $opts ring vss] [expr {$bx1 + 0.265}] $ring_y
    }
    return $bbox
}

# LOWER ROW
# Trim drivers, control buffers and the DC mirror, each in its own ring at y = 0.
proc row_of {x devices} {
    foreach {name type w l nf a b g bulk} $devices {
        set x [expr {[lindex [mos $name $type $w $l $nf $x 0 $a $b $g $bulk] 2] + 3.0}]
    }
    return $x
}

set x 2.0
foreach bit {0 1 2 3} {
    set x [row_of $x [list \
        XMt${bit}_i  nfet 0.42 0.15 1 vss trim${bit}_b trim${bit} vss \
        XMt${bit}_ip pfet 1    0.15 1 vdd trim${bit}_b trim${bit} vdd \
        XMt${bit}_nb nfet 0.84 0.15 1 vss t${bit}_mid trim${bit}_b vss \
        XMt${bit}_na nfet 0.84 0.15 1 t${bit}_mid sw${bit} en_buf vss \
        XMt${bit}_pa pfet 1    0.15 1 vdd sw${bit} en_buf vdd \
        XMt${bit}_pb pfet 1    0.15 1 vdd sw${bit} trim${bit}_b vdd]]
}

set x [row_of $x {
    XMen_bn  nfet 0.42 0.15 1 vss en_b en vss
    XMen_bp  pfet 1    0.15 1 vdd en_b en vdd
    XMen_n   nfet 1    0.15 1 vss en_buf en_b vss
    XMen_p   pfet 2    0.15 1 vdd en_buf en_b vdd
    XMst_bn  nfet 0.42 0.15 1 vss settle_b settle vss
    XMst_bp  pfet 1    0.15 1 vdd settle_b settle vdd
    XMst_n   nfet 0.42 0.15 1 vss settle_buf settle_b vss
    XMst_p   pfet 1    0.15 1 vdd settle_buf settle_b vdd
    XMref_off  nfet 0.42 0.15 1 vss ib_cs en_b vss
    XMmir_a    nfet 20   2    1 vss ib_cs ib_cs vss
    XMmir_b    nfet 20   2    1 vss pg_cs ib_cs vss
    XMmir_c    pfet 40   1    1 vdd pg_cs pg_cs vdd
    XMmir_off  pfet 1    0.35 1 vdd pg_cs en_buf vdd
    XMmir_d    pfet 40   1    8 vdd vb_cs pg_cs vdd
    XMmir_e    pfet 40   1    1 vdd cas_g pg_cs vdd
    XMcb       nfet 2    2    1 vss cas_g cas_g vss
    XMcas_n    nfet 1    0.15 1 vss cas_g en_b vss
    XMdio_off  nfet 0.42 0.15 1 vss vb_cs en_b vss
    XMgb_short nfet 0.42 0.15 1 g_cs vb_cs settle_buf vss
}]
set x [expr {[lindex [res XRgb sky130_fd_pr__res_high_po_0p69 41.35 $x 0 g_cs vb_cs] 2] + 3.0}]
set lower_end $x

# CHANNEL
# The upper row sits over the lower one, so its risers come down across the channel. The
# lower row reaches ground and supply at the bottom and the upper row its own pair at the
# top (vss@top, vdd@top), joined at both ends. The channel runs on metal 4 over the lower
# row itself, which has no metal 4.
select top cell
set lower_top [expr {[lindex [select bbox] 3] / 200.0}]
select clear
set power_nets {vss vdd vss@top vdd@top}
set upper_nets {vb_cs g_cs cas_g vg_cg trim3_b trim2_b trim1_b trim0_b sw3 sw2 sw1 sw0}
set order {vss vdd}
foreach item $risers {
    set net [lindex $item 0]
    if {[lsearch $order $net] < 0 && [lsearch $upper_nets $net] < 0} { lappend order $net }
}
lappend order {*}$upper_nets vdd@top vss@top
set channel_y 4.0
set y $channel_y
set track_width {}
foreach net $order {
    set width [expr {[lsearch $power_nets $net] >= 0 ? 2.0 : 0.5}]
    set y [expr {$y + $width / 2.0}]
    dict set tracks $net $y
    dict set track_width $net $width
    set y [expr {$y + $width / 2.0 + 0.5}]
}
set upper_y [expr {max($y, $lower_top) + 2.0}]

# MIM COLUMNS
# Units of one size stacked in a column: the top plates join on a metal 4 line over their
# centres, the bottom plates on the metal 4 strip of the generator along one side. A mirrored
# column has its strip on the left. Units keep 1.4 um apart (capm.11 against the next plate).
proc cap_column {prefix names size x y mirror} {
    set cell_w [expr {$size + 1.86}]
    set cell_h [expr {$size + 0.4}]
    set y1 $y
    foreach name $names {
        place $prefix$name sky130_fd_pr__cap_mim_m3_1 $x $y1 [list w $size l $size]
        if {$mirror} {
            select cell $prefix$name
            sideways
            select clear
        }
        set y1 [expr {$y1 + $cell_h + 1.4}]
    }
    set y2 [expr {$y1 - 1.4}]
    set offset [expr {$size / 2.0 + 0.2}]
    if {$mirror} {
        set top_x [expr {$x + $cell_w - $offset}]
        set strip_x [expr {$x + 0.26}]
    } else {
        set top_x [expr {$x + $offset}]
        set strip_x [expr {$x + $cell_w - 0.26}]
    }
    set line [expr {min(2.0, $size - 0.8)}]
    vwire metal4 $top_x [expr {$y + 0.395}] [expr {$y2 - 0.395}] $line
    vwire metal4 $strip_x [expr {$y + 0.06}] [expr {$y2 - 0.06}] 0.48
    return [dict create top_x $top_x strip_x $strip_x x1 $x y1 $y x2 [expr {$x + $cell_w}] y2 $y2 line $line]
}

# Two columns, the left one mirrored, so that all top plates face the gap between them
proc cap_pair {prefix names size x y} {
    set half [expr {[llength $names] / 2}]
    set left [cap_column $prefix [lrange $names 0 [expr {$half - 1}]] $size $x $y 1]
    set right [cap_column $prefix [lrange $names $half end] $size [expr {[dict get $left x2] + 2.0}] $y 0]
    set bar [list [expr {[dict get $left top_x] - [dict get $left line] / 2.0}] [expr {[dict get $right top_x] + [dict get $right line] / 2.0}]]
    rect metal4 [lindex $bar 0] [expr {$y + 0.395}] [lindex $bar 1] [expr {[dict get $left y2] - 0.395}]
    return [dict create left $left right $right bar $bar x2 [dict get $right x2] y2 [dict get $left y2]]
}

# A plate line carried below its column to a via onto metal 3, clear of every plate
proc plate_drop {x y_bottom width net {current 0}} {
    set y [expr {$y_bottom - 1.7}]
    vwire metal4 $x $y [expr {$y_bottom + 0.5}] $width
    if {$current > 0} {
        via_block via3 $x $y $width $current
    } else {
        via3 $x $y
    }
    return $y
}

# UPPER ROW, CASCODE GATE DECOUPLING
set y_row [expr {$upper_y + 2.9}]
# The column starts 1 um in, so that its cas_g riser clears the trim0_b riser of the lower row.
set column [cap_column XCcas {A B} 22.6 1.0 $y_row 0]
foreach key {top_x strip_x} net {cas_g vss@top} {
    set y [plate_drop [dict get $column $key] [expr {$y_row + 0.06}] 0.48 $net]
    riser $net [dict get $column $key] $y
}
set x_rf [expr {[dict get $column x2] + 4.0}]

# RF ZONE
# Left to right above the channel: the coupling capacitors, an alley for the risers of the
# trim switches, the phase-trim capacitors with their switches, the CG gate decoupling, the
# sink, the CG stage and the CS stage with its cascode above it, the CS source strap ending at
# the cell edge as vss.
# The load array spans them from above; its switches stand over the alley.
set y_rf $upper_y
set y_rfin [expr {$y_rf - 0.2}]
set y1 [expr {$y_rf + 2.9}]
set y_gcs [expr {$y1 - 1.64}]


# COUPLING CAPACITORS
# Top plates (rf_in) meet on the metal 4 bar between the columns, which runs down to the
# rf_in corridor and up to the port. Bottom plates (g_cs) leave on the outer strips.
set coupling [cap_pair XCc {A B C D} 25 $x_rf $y1]
lassign [dict get $coupling bar] bar1 bar2
set rfin_x [expr {($bar1 + $bar2) / 2.0}]
set rfin_width [width_for metal4 [dict get $current cg] 1.0]
vwire metal4 $rfin_x [expr {$y_rfin - $rfin_width / 2.0}] [expr {$y1 + 1.0}] 2.0
set gcs_x {}
foreach side {left right} {
    set strip_x [dict get [dict get $coupling $side] strip_x]
    plate_drop $strip_x [expr {$y1 + 0.06}] 0.48 g_cs
    lappend gcs_x $strip_x
}
block g_cs [expr {[lindex $gcs_x 0] - 0.25}] [expr {$y_gcs - 0.25}] [expr {[lindex $gcs_x 1] + 0.25}] [expr {$y_gcs + 0.25}]
via2 [lindex $gcs_x 1] $y_gcs

# ALLEY
set x_alley [expr {[dict get $coupling x2] + 1.5}]
set alley_width 31.0
set x_trim [expr {$x_alley + $alley_width + 2.5}]

# PHASE-TRIM CAPACITORS AND THEIR SWITCHES
# One column of at most four units a leg (two for leg 3), above a row of the NMOS switches.
# The bottom plates reach their switch drains through one metal 2 bus a leg.
set ct_lines {}
proc trim_block {x0 y0} {
    global trim_unit leg_units ct_lines
    # Switches keep 4 um apart, so that each exit rises clear of the other legs' plate drops.
    set x $x0
    set tops {}
    set exits {}
    foreach {bit w nf} {3 2 4 2 2 2 1 2 1 0 1 1} {
        set box [mos XMct$bit nfet $w 0.15 $nf $x $y0 vss@top ct$bit trim${bit}_b vss@top [list local_b [list ct_exit $bit]]]
        lappend tops [lindex $box 3]
        set x [expr {[lindex $box 2] + 4.0}]
    }
    set ring_top [tcl::mathfunc::max {*}$tops]
    global ct_bus
    foreach bit {3 2 1 0} index {0 1 2 3} { dict set ct_bus $bit [expr {$ring_top + 1.0 + 0.8 * $index}] }
    set grid_y [expr {$ring_top + 1.0 + 0.8 * 3 + 0.25 + 1.64 + 0.6}]
    set column_x $x0
    set top $grid_y
    foreach {bit units} $leg_units {
        for {set first 0} {$first < $units} {incr first 4} {
            set names {}
            for {set k $first} {$k < min($units, $first + 4)} {incr k} { lappend names ${bit}_$k }
            set column [cap_column XCt $names $trim_unit $column_x $grid_y 0]
            set strip_x [dict get $column strip_x]
            set drop_y [plate_drop $strip_x [expr {$grid_y + 0.06}] 0.48 ct$bit]
            segment ct$bit $strip_x [dict get $ct_bus $bit] $drop_y
            via2 $strip_x [dict get $ct_bus $bit]
            ct_bus_reach $bit $strip_x
            lappend ct_lines [list [dict get $column top_x] [dict get $column y2] [dict get $column line]]
            set top [expr {max($top, [dict get $column y2])}]
            set column_x [expr {[dict get $column x2] + 1.4}]
        }
    }
    foreach bit {3 2 1 0} {
        global bus_span
        lassign [dict get $bus_span $bit] lo hi
        hwire metal2 [expr {$lo - 0.2}] [expr {$hi + 0.2}] [dict get $ct_bus $bit] 0.4
    }
    return [list [expr {max($x, $column_x)}] $top]
}
set bus_span {}
proc ct_bus_reach {bit x} {
    global bus_span
    if {[dict exists $bus_span $bit]} {
        lassign [dict get $bus_span $bit] lo hi
        dict set bus_span $bit [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set bus_span $bit [list $x $x]
    }
}
set ct_exits {}
proc ct_exit {bit net x y} {
    global ct_exits
    lappend ct_exits [list $bit $x $y]
    ct_bus_reach $bit $x
}
lassign [trim_block $x_trim $y1] x_trim_end trim_top
foreach item $ct_exits {
    lassign $item bit x y
    segment ct$bit $x $y [dict get $ct_bus $bit]
    via2 $x [dict get $ct_bus $bit]
}

# CG GATE DECOUPLING
# Two mirrored columns between the trim block and the sink, so that vg_cg and vss@top run
# only a few microns of track to the CG gate and ring.
proc cg_decoupling {x y} {
    set quad [cap_pair XCcg {A B C D} 22.5 $x $y]
    set bar_x [expr {([lindex [dict get $quad bar] 0] + [lindex [dict get $quad bar] 1]) / 2.0}]
    vwire metal4 $bar_x [expr {$y - 1.7}] [expr {$y + 1.0}] 1.0
    via_array via3 [expr {$bar_x - 0.5}] [expr {$y - 2.2}] [expr {$bar_x + 0.5}] [expr {$y - 1.2}]
    riser vg_cg $bar_x [expr {$y - 1.7}] 1.0
    foreach side {left right} {
        set strip_x [dict get [dict get $quad $side] strip_x]
        set drop_y [plate_drop $strip_x [expr {$y + 0.06}] 0.48 vss@top]
        riser vss@top $strip_x $drop_y
    }
    return $quad
}
set quad [cg_decoupling [expr {$x_trim_end + 2.0}] $y1]
set x_trim_end [dict get $quad x2]

# SINK AND CG STAGE
# Both reach the rf_in corridor below them on metal 3 from their rf_in straps.
proc rf_drop {net x y} {
    global y_rfin rfin_width current
    set cg [dict get $current cg]
    set width [width_for metal3 $cg 0.5]
    segment $net $x $y_rfin $y $width
    via_block via3 $x $y_rfin $width $cg
}
set x [expr {$x_trim_end + 1.0}]
set sink [res XRsink sky130_fd_pr__res_high_po_5p73 $sink_l $x $y1 vss@top rf_in [list current [dict get $current cg] local_bottom rf_drop ring vss@top]]
set x_rfin_end [expr {[lindex $sink 2] + 0.9}]

# A dummy's gate and both of its columns tie to the ring side on metal 1, below the device.
proc dummy_tie {x cy half_w ring_x} {
    gate_pad $x [expr {$cy + $half_w + 0.275}] 1
    set gate_y [expr {$cy - $half_w - 0.275}]
    rect metal1 [expr {min($x - 0.385, $ring_x)}] [expr {$gate_y - 0.115}] [expr {max($x + 0.385, $ring_x)}] [expr {$gate_y + 0.115}]
    foreach side {-1 1} {
        set cx [expr {$x + $side * 0.27}]
        rect metal1 [expr {$cx - 0.115}] [expr {$gate_y - 0.115}] [expr {$cx + 0.115}] [expr {$cy - $half_w + 0.3}]
    }
}

# CG DEVICE
# 15 one-finger units and a dummy at each end. At L = 0.25 um the generator contacts the
# gates of a multi-finger device at alternate ends only, so each finger is a unit of its own,
# its gate contacted at both ends and joined on metal 1 strips above and below the row.
proc cg_stage {x0 y0} {
    global clear ring_width finger_w finger_l current cg_fingers
    set w $finger_w
    set l $finger_l
    set cg [dict get $current cg]
    set dev_x [expr {$x0 + $ring_width + $clear}]
    set dev_y [expr {$y0 + $ring_width + $clear}]
    set count [expr {$cg_fingers + 2}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set name [expr {$i == 0 ? "XMcg_dl" : $i == $count - 1 ? "XMcg_dr" : "XMcg_u$i"}]
        set bbox [place $name sky130_fd_pr__nfet_01v8 [expr {$dev_x + $i * 1.10}] $dev_y [list w $w l $l nf 1 guard 0]]
        lappend xs [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    }
    set rx2 [expr {[lindex $bbox 2] + $clear + $ring_width}]
    set ry2 [expr {[lindex $bbox 3] + $clear + $ring_width}]
    ring $x0 $y0 $rx2 $ry2 p

    set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    set ya [expr {$cy + $w / 4.0}]
    set yb [expr {$cy - $w / 4.0}]
    set gate_y [expr {$w / 2.0 + 0.275}]
    set xa [expr {$x0 - 1.3}]
    set xb [expr {$rx2 + 0.9}]
    set cuts [cuts_for via1 [expr {$cg / $cg_fingers}]]
    set cuts [expr {max(2, $cuts)}]
    set fingers [lrange $xs 1 end-1]
    foreach x $fingers {
        via1 [expr {$x - 0.27}] $ya v $cuts
        via1 [expr {$x + 0.27}] $yb v $cuts
    }
    set g0 [lindex $fingers 0]
    set gn [lindex $fingers end]
    set strap [width_for metal2 $cg 0.6]
    hwire metal2 [expr {$xa - 0.5}] [expr {$gn - 0.27}] $ya $strap
    hwire metal2 [expr {$g0 + 0.27}] [expr {$xb + 0.5}] $yb $strap
    set riser_w [width_for metal3 $cg 0.5]
    via_block via2 $xa $ya $riser_w $cg
    via_block via2 $xb $yb $riser_w $cg
    rf_drop rf_in $xa $ya

    foreach side {1 -1} {
        hwire metal1 [expr {$g0 - 0.145}] [expr {$gn + 0.145}] [expr {$cy + $side * $gate_y}] 0.23
        m1m3 $g0 [expr {$cy + $side * $gate_y}]
    }
    segment vg_cg $g0 [expr {$cy - $gate_y}] [expr {$cy + $gate_y}]
    riser vg_cg $g0 [expr {$cy - $gate_y}]

    foreach x [list [lindex $xs 0] [lindex $xs end]] ring_x [list [expr {$x0 + 0.085}] [expr {$rx2 - 0.085}]] {
        dummy_tie $x $cy [expr {$w / 2.0}] $ring_x
    }
    m1m3 [expr {$x0 + $ring_width / 2.0}] [expr {$ry2 - 0.6}] v
    riser vss@top [expr {$x0 + $ring_width / 2.0}] [expr {$ry2 - 0.6}]
    return [dict create x2 $rx2 y2 $ry2 out_x $xb out_y $yb]
}
set cg_box [cg_stage [expr {$x_rfin_end + 1.3}] $y1]
set x_rfin_end [expr {[dict get $cg_box x2] + 0.5}]
hwire metal4 [expr {$rfin_x - 1.0}] $x_rfin_end $y_rfin $rfin_width

# out_cg rises from the CG drain strap above the ring, then on metal 4 to the loads.
set cg_out_x [dict get $cg_box out_x]
set cg_out_y [expr {[dict get $cg_box y2] + 1.2}]
segment out_cg $cg_out_x [dict get $cg_box out_y] $cg_out_y [width_for metal3 [dict get $current cg] 0.5]
via_block via3 $cg_out_x $cg_out_y [width_for metal3 [dict get $current cg] 0.5] [dict get $current cg]

# XCpg above the CG stage, bottom plate down to vss@top through the CG ring
set cpg_x [expr {[dict get $cg_box x2] - 1.0 - ($cpg_size + 1.86)}]
set cpg [cap_column XCpg {""} $cpg_size $cpg_x [expr {[dict get $cg_box y2] + 2.6}] 0]
set y [plate_drop [dict get $cpg strip_x] [expr {[dict get $cpg y1] + 0.06}] 0.48 vss@top]
riser vss@top [dict get $cpg strip_x] $y

# CS STAGE
# The CS fingers and the diode fingers of the bias share one row of one-finger units, the
# diode mirror-symmetric in it, a dummy at each end. Straps from top to bottom: diode gates
# (vb_cs), CS drains (cs_d), diode drains (dio_d), sources (vss), CS gates (g_cs). The
# source strap runs on metals 2 to 4 to the cell edge, where it is the vss port.
proc symmetric_slots {count picks} {
    set center [expr {($count - 1) / 2.0}]
    set spacing [expr {double($count - 2) / $picks}]
    set slots {}
    for {set j 0} {$j < $picks / 2} {incr j} {
        set left [expr {int(round($center - ($picks - 1 - 2 * $j) / 2.0 * $spacing))}]
        lappend slots $left [expr {$count - 1 - $left}]
    }
    if {$picks % 2} {
        if {$count % 2 == 0} { fail "an odd diode count needs an odd unit count" }
        lappend slots [expr {int($center)}]
    }
    return [lsort -integer $slots]
}

proc cs_stage {x0 y0 x_edge} {
    global clear ring_width finger_w finger_l cs_fingers diode_fingers current gap_x
    set count [expr {$cs_fingers + $diode_fingers + 2}]
    set dio [symmetric_slots $count $diode_fingers]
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
        set bbox [place XMcs_u$i sky130_fd_pr__nfet_01v8 [expr {$dev_x + $i * 1.10}] $dev_y [list w $finger_w l $finger_l nf 1 guard 0]]
        lappend units [list $kind [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]]
    }
    set rx2 [expr {[lindex $bbox 2] + $clear + $ring_width}]
    set ry2 [expr {[lindex $bbox 3] + $clear + $ring_width}]
    set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    ring $x0 $y0 $rx2 $ry2 p

    set half_w [expr {$finger_w / 2.0}]
    set gate_y [expr {$half_w + 0.275}]
    set y_csd [expr {$cy + 1.75}]
    set y_dio $cy
    set y_vss [expr {$cy - 1.75}]
    set y_vb [expr {$cy + $gate_y}]
    set y_g [expr {$cy - $gate_y}]
    set cs [dict get $current cs]
    set cuts [expr {max(2, [cuts_for via1 [expr {$cs / $cs_fingers}]])}]
    set xs {}
    foreach unit $units {
        lassign $unit kind x
        set source [expr {$x - 0.27}]
        set drain [expr {$x + 0.27}]
        switch $kind {
            dummy {
                dummy_tie $x $cy $half_w [expr {$x < $x0 + 2.0 ? $x0 + 0.085 : $rx2 - 0.085}]
            }
            cs {
                via1 $source $y_vss v $cuts
                via1 $drain $y_csd v $cuts
                via1 $x $y_g h
                gate_pad $x $y_vb 1
                dict lappend xs cs $x
            }
            dio {
                via1 $source $y_vss v $cuts
                via1 $drain $y_dio v $cuts
                via1 $x $y_vb h
                gate_pad $x $y_g -1
                dict lappend xs dio $x
            }
        }
    }
    set first [lindex $units 0 1]
    set last [lindex $units end 1]
    set cs_first [lindex [dict get $xs cs] 0]
    set cs_last [lindex [dict get $xs cs] end]
    set dio_first [lindex [dict get $xs dio] 0]
    set dio_last [lindex [dict get $xs dio] end]

    set x_g [expr {$x0 - 0.8}]
    set x_dio [expr {$x0 - 1.7}]
    set x_vb [expr {$x0 - 2.6}]
    set strap 1.5
    check_width "CS source strap" metal3 $strap $cs
    stack {metal2 metal3 metal4} [expr {$first - 0.5}] $x_edge $y_vss $strap
    via1 [expr {$rx2 - 0.085}] $y_vss
    via1 [expr {$x0 + 0.085}] $y_vss
    stack {metal2 metal3} [expr {$cs_first + 0.05}] [expr {$cs_last + 0.5}] $y_csd $strap
    hwire metal2 [expr {$x_dio - 0.2}] [expr {$dio_last + 0.45}] $y_dio 0.5
    hwire metal2 [expr {$x_vb - 0.2}] [expr {$dio_last + 0.2}] $y_vb 0.3
    hwire metal2 [expr {$x_g - 0.2}] [expr {$cs_last + 0.2}] $y_g 0.3
    via2 $x_g $y_g
    via2 $x_dio $y_dio
    via2 $x_vb $y_vb

    return [dict create x0 $x0 x2 $rx2 y2 $ry2 cy $cy first $first last $last cs_first $cs_first cs_last $cs_last \
        y_csd $y_csd y_dio $y_dio y_vss $y_vss y_vb $y_vb y_g $y_g x_g $x_g x_dio $x_dio x_vb $x_vb cuts $cuts strap $strap]
}

set x_cs [expr {[dict get $cg_box x2] + 6.0}]
set cs_edge_gap 2.5
set cs_width [expr {($cs_fingers + $diode_fingers + 2) * 1.10 - 0.27 + 2 * ($clear + $ring_width)}]
set x_edge [expr {$x_cs + $cs_width + $cs_edge_gap}]
set cs_box [cs_stage $x_cs $y1 $x_edge]
if {abs([dict get $cs_box x2] + $cs_edge_gap - $x_edge) > 0.05} { fail "CS ring width estimate is off" }

# g_cs joins the corridor from the coupling capacitors and goes down to the mirror.
set x_g [dict get $cs_box x_g]
segment g_cs $x_g $y_gcs [dict get $cs_box y_g]
via2 $x_g $y_gcs
hwire metal2 [expr {[lindex $gcs_x 1] - 0.2}] [expr {$x_g + 0.2}] $y_gcs 0.5
riser g_cs $x_g $y_gcs

# vss@top meets the source strap beyond the ring.
set vss_x [expr {[dict get $cs_box x2] + 1.2}]
riser vss@top $vss_x [dict get $cs_box y_vss] [riser_width_for vss@top [dict get $current supply]] [dict get $current supply]

# CASCODES
# XMcas in two parts round the diode's cascode XMdc, a dummy at each end, in a ring on the
# CS ring's left part. Straps from top to bottom: out_cs, vb_cs, cs_d, dio_d. The gates join
# on metal 1 strips at both ends and on one metal 3 piece left of the first XMcas finger.
proc cascode_stage {x0 y0 cs} {
    global clear ring_width current cas_fingers
    set w 6
    set l 0.15
    set cs_current [dict get $current cs]
    set cas_nf $cas_fingers
    set parts [list [expr {($cas_nf + 1) / 2}] [expr {$cas_nf / 2}]]
    set x [expr {$x0 + $ring_width + $clear}]
    set y [expr {$y0 + $ring_width + $clear}]
    set cells {}
    foreach {name nf gap} [list XMcas_dl 1 1.6 XMcas [lindex $parts 0] 0.27 XMdc 2 0.27 XMcas_b [lindex $parts 1] 0.27 XMcas_dr 1 0] {
        set bbox [place $name sky130_fd_pr__nfet_01v8 $x $y [list w $w l $l nf $nf guard 0]]
        lappend cells [list $name $nf $bbox]
        set x [expr {[lindex $bbox 2] + $gap}]
    }
    set rx2 [expr {[lindex $bbox 2] + $clear + $ring_width}]
    set ry2 [expr {[lindex $bbox 3] + $clear + $ring_width}]
    set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    ring $x0 $y0 $rx2 $ry2 p

    set y_out [expr {$cy + 2.2}]
    set y_vb [expr {$cy + 0.75}]
    set y_csd [expr {$cy - 0.9}]
    set y_dio [expr {$cy - 2.4}]
    set gate_y [expr {$w / 2.0 + 0.275}]
    set cas_cuts [cuts_for via1 [expr {$cs_current / (($cas_nf + 1) / 2)}]]
    set dio_cuts [cuts_for via1 [expr {[dict get $current diode] / 2.0}]]
    set dc_cuts [cuts_for via1 [dict get $current diode]]
    set span {1e9 -1e9}
    foreach cell $cells {
        lassign $cell name nf bbox
        set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
        if {$nf == 1} {
            dummy_tie $cx $cy [expr {$w / 2.0}] [expr {$cx < $x0 + 2.0 ? $x0 + 0.085 : $rx2 - 0.085}]
            continue
        }
        for {set i 0} {$i <= $nf} {incr i} {
            set col [expr {$cx + ($i - $nf / 2.0) * 0.48}]
            if {$name eq "XMdc"} {
                if {$i % 2 == 0} { via1 $col $y_dio v $dio_cuts } else { via1 $col $y_vb v $dc_cuts }
            } else {
                if {$i % 2 == 0} { via1 $col $y_csd v $cas_cuts } else { via1 $col $y_out v $cas_cuts }
            }
            set span [list [expr {min([lindex $span 0], $col)}] [expr {max([lindex $span 1], $col)}]]
        }
        if {$name eq "XMdc"} { set dc_x $cx }
    }
    lassign $span c0 c1
    set g0 [expr {$c0 + 0.24}]
    set gn [expr {$c1 - 0.24}]
    set join_x [expr {$c0 - 0.85}]
    foreach side {1 -1} {
        hwire metal1 [expr {$join_x - 0.19}] [expr {$gn + 0.145}] [expr {$cy + $side * $gate_y}] 0.23
        m1m3 $join_x [expr {$cy + $side * $gate_y}]
    }
    segment cas_g $join_x [expr {$cy - $gate_y}] [expr {$cy + $gate_y}]

    set strap 1.4
    check_width "cascode drain strap" metal3 $strap $cs_current
    stack {metal2 metal3} [expr {$c0 - 0.3}] [expr {$c1 + 0.3}] $y_out $strap
    stack {metal2 metal3} [expr {$c0 - 0.3}] [expr {$c1 + 0.3}] $y_csd $strap
    hwire metal2 [expr {[dict get $cs x_vb] - 0.2}] [expr {$dc_x + 0.2}] $y_vb 0.5
    hwire metal2 [expr {[dict get $cs x_dio] - 0.2}] [expr {$dc_x + 0.5}] $y_dio 0.5

    # cs_d links down to the CS drain strap, clear of the gate join
    set links 4
    set link_w [expr {max(0.6, [width_for metal3 $cs_current] / $links)}]
    for {set k 0} {$k < $links} {incr k} {
        set lx [expr {$c0 + 0.6 + ($k + 0.5) * ($c1 - $c0 - 1.2) / $links}]
        block cs_d [expr {$lx - $link_w / 2.0}] [dict get $cs y_csd] [expr {$lx + $link_w / 2.0}] $y_csd
    }

    # cas_g and the diode's nets leave to the left of the CS ring
    set x_cas [expr {$x0 - 3.5}]
    hwire metal2 [expr {$x_cas - 0.2}] $join_x [expr {$cy + $gate_y}] 0.3
    via2 $x_cas [expr {$cy + $gate_y}]
    riser cas_g $x_cas [expr {$cy + $gate_y}]
    foreach key {x_dio x_vb} net {dio_d vb_cs} from {y_dio y_vb} to [list $y_dio $y_vb] {
        set lx [dict get $cs $key]
        segment $net $lx [dict get $cs $from] $to
        via2 $lx $to
    }
    riser vb_cs [dict get $cs x_vb] [dict get $cs y_vb]
    rect metal1 [expr {$x0 - 0.03}] [expr {[dict get $cs y2] - 0.3}] [expr {$x0 + 0.2}] [expr {$y0 + 0.3}]

    return [dict create x2 $rx2 y2 $ry2 y_out $y_out c0 $c0 c1 $c1 join_x $join_x]
}
set cascode [cascode_stage $x_cs [expr {[dict get $cs_box y2] + 0.6}] $cs_box]
set row1_top [tcl::mathfunc::max $trim_top [dict get $quad y2] [dict get $cpg y2] [dict get $cascode y2] [lindex $sink 3]]

# LOAD ARRAY
# Rcg, the fixed Rcs and the trim legs are units of one array. The order is mirror-symmetric
# and interleaved, so every group has its centroid at the centre of the array. Two groups of
# odd count share the centre pair. A dummy unit closes each end.
proc load_order {groups} {
    set half {}
    set odd {}
    set total 0
    foreach {name count} $groups {
        dict set half $name [expr {$count / 2}]
        if {$count % 2} { lappend odd $name }
        incr total $count
    }
    if {!(($total % 2 == 0 && [llength $odd] in {0 2}) || ($total % 2 == 1 && [llength $odd] == 1))} {
        fail "load groups cannot be mirror-symmetric: $odd"
    }
    set size [tcl::mathop::+ {*}[dict values $half]]
    set placed [dict map {name count} $half { expr {0} }]
    set left {}
    for {set i 0} {$i < $size} {incr i} {
        set best ""
        set lag -1e9
        dict for {name count} $half {
            if {[dict get $placed $name] >= $count} continue
            set behind [expr {($i + 1.0) * $count / $size - [dict get $placed $name]}]
            if {$behind > $lag + 1e-9} {
                set best $name
                set lag $behind
            }
        }
        lappend left $best
        dict incr placed $best
    }
    return [concat dummy $left $odd [lreverse $left] dummy]
}

set roles [load_order [list rcg $rcg_units rcs $rcs_units leg3 8 leg2 4 leg1 2 leg0 1]]
set nx [llength $roles]
set unit_current [expr {[dict get $current rcs] / $rcs_units}]
if {$unit_current > $unit_limit} { fail "Rcs unit at [format %.3f $unit_current] mA" }

set y_ocs [expr {$row1_top + 3.2 + 1.25}]
set y_ocg [expr {$y_ocs + 1.25 + 0.8 + 0.55}]
set x_array [expr {$x_alley + $alley_width}]
set ax1 $x_array
set ay1 [expr {$y_ocg + 1.135}]
set ax2 [expr {$ax1 + ($nx - 1) * 1.17 + 0.69 + 2 * 0.83}]
set ay2 [expr {$ay1 + $unit_l + 4.16 + 2 * 0.83}]
set acx [expr {($ax1 + $ax2) / 2.0}]
set acy [expr {($ay1 + $ay2) / 2.0}]
proc bar_x {k} { global acx nx; expr {$acx + ($k - ($nx - 1) / 2.0) * 1.17} }

# The leg units are shorter than the others, so the units are placed one by one, all centred
# on the array's middle line, inside one ring of the generator's own size for the longest.
proc unit_length {role} {
    global unit_l leg_l
    expr {[string match leg* $role] ? $leg_l : $unit_l}
}
proc unit_ends {role} {
    global acy
    set pad [expr {[unit_length $role] / 2.0 + 0.9975}]
    list [expr {$acy + $pad}] [expr {$acy - $pad}]
}
for {set k 0} {$k < $nx} {incr k} {
    set length [unit_length [lindex $roles $k]]
    place XRload_$k sky130_fd_pr__res_high_po_0p69 [expr {[bar_x $k] - 0.345}] [expr {$acy - ($length + 4.16) / 2.0}] [list l $length nx 1 guard 0]
}
ring [expr {$ax1 + 0.18}] [expr {$ay1 + 0.18}] [expr {$ax2 - 0.18}] [expr {$ay2 - 0.18}] p
lassign [unit_ends rcs] y_top y_bottom

# Straps: vdd and the legs above the array, out_cg and out_cs below it
set leg_width [width_for metal2 [dict get $current leg] 1.0]
set vdd_width [width_for metal2 [expr {[dict get $current rcg] + [dict get $current rcs]}]]
set y_vdd [expr {$ay2 + 0.5 + $vdd_width / 2.0}]
set y [expr {$y_vdd + $vdd_width / 2.0}]
set strap_y [dict create vdd $y_vdd out_cs $y_ocs out_cg $y_ocg]
foreach bit {3 2 1 0} {
    set y [expr {$y + 0.4 + $leg_width / 2.0}]
    dict set strap_y leg$bit $y
    set y [expr {$y + $leg_width / 2.0}]
}
set array_top $y
set ocs_width [width_for metal2 [dict get $current rcs]]
set ocg_width [width_for metal2 [dict get $current rcg]]
set strap_width [dict create vdd $vdd_width out_cs $ocs_width out_cg $ocg_width leg3 $leg_width leg2 $leg_width leg1 $leg_width leg0 $leg_width]

# Every unit reaches its two straps on metal 3 stubs; the dummies tie to the ring.
set unit_cuts [expr {max(2, [cuts_for via1 $unit_current])}]
set strap_span {}
proc reach {net x} {
    global strap_span
    if {![dict exists $strap_span $net]} { dict set strap_span $net [list $x $x] }
    lassign [dict get $strap_span $net] lo hi
    dict set strap_span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}
set bars {}
for {set k 0} {$k < $nx} {incr k} {
    set role [lindex $roles $k]
    set x [bar_x $k]
    if {$role eq "dummy"} {
        set ring_x [expr {$k == 0 ? $ax1 + 0.265 : $ax2 - 0.265}]
        foreach y [list $y_top $y_bottom] {
            via1 $x $y
            via1 $ring_x $y
            hwire metal2 [expr {min($x, $ring_x) - 0.13}] [expr {max($x, $ring_x) + 0.13}] $y 0.4
        }
        continue
    }
    switch $role {
        rcg { set ends {vdd out_cg} }
        rcs { set ends {vdd out_cs} }
        default { set ends [list leg[string index $role end] out_cs] }
    }
    dict lappend bars $role $x
    foreach net $ends y [unit_ends $role] {
        via1 $x $y v $unit_cuts
        via2 $x $y
        segment $net $x $y [dict get $strap_y $net] 0.3
        via2 $x [dict get $strap_y $net]
        reach $net $x
    }
}

# TRIM SWITCHES
# Each PMOS switch stands over the alley; its source and drain rise to the vdd strap and its
# leg's strap, its gate goes down the alley to the channel.
proc to_strap {net x y} {
    global strap_y current
    set strap [dict get $strap_y [net_of $net]]
    segment [net_of $net] $x $y $strap 0.6
    via_block via2 $x $strap 0.7 [dict get $current leg]
    reach [net_of $net] $x
}
set x [expr {$x_alley + 6.0}]
foreach {name nf bit} {XMsw3 4 3 XMsw2 2 2 XMsw1 1 1 XMsw0 1 0} {
    set w [expr {$bit == 0 ? 10 : 20}]
    set height [expr {$w + 1.0 + 2 * ($clear + $ring_width)}]
    set box [mos $name pfet $w 0.15 $nf $x [expr {$y_vdd - $vdd_width / 2.0 - 1.0 - $height}] vdd@top leg$bit sw$bit vdd@top \
        [list current [dict get $current leg] local_a to_strap local_b to_strap]]
    set x [expr {[lindex $box 2] + 3.0}]
}
if {$x - 3.0 + 1.0 > $x_array} { fail "trim switches overrun the alley by [expr {$x - 2.0 - $x_array}] um" }

# LANDINGS ON THE OUTPUT STRAPS
# Lines from below come up on metal 4 and drop onto their strap through via3 and via2 on
# the stub of a unit of that strap, so that the via pads merge with the stub. out_cg lies
# nearer the array; there only an Rcg stub ends, and an out_cg landing sized for DC would
# reach the next out_cs stub, so the CG drain lands past the array's end instead.
proc nearest_bar {net x} {
    global bars
    set roles [expr {$net eq "out_cg" ? {rcg} : {rcs leg3 leg2 leg1 leg0}}]
    set best ""
    foreach role $roles {
        foreach bx [dict get $bars $role] {
            if {$best eq "" || abs($bx - $x) < abs($best - $x)} { set best $bx }
        }
    }
    return $best
}
proc land {net x y width current} {
    global strap_y x_far row1_top
    set to [dict get $strap_y $net]
    set jog_y [expr {$to - 1.6}]
    if {$net eq "out_cg" && $current > 0} {
        set jog_y [expr {$row1_top + 1.2}]
        vwire metal4 $x $y $jog_y $width
        via_block via3 $x $jog_y $width $current
        block $net [expr {$x - $width / 2.0}] [expr {$jog_y - 0.4}] $x_far [expr {$jog_y + 0.4}]
        block $net [expr {$x_far - $width}] [expr {$jog_y - 0.4}] $x_far $to
        via_block via2 [expr {$x_far - $width / 2.0}] $to $width $current
        reach $net $x_far
        return
    }
    set land_x [nearest_bar $net $x]
    vwire metal4 $x $y [expr {$jog_y + $width / 2.0}] $width
    hwire metal4 [expr {min($x, $land_x) - $width / 2.0}] [expr {max($x, $land_x) + $width / 2.0}] $jog_y $width
    vwire metal4 $land_x $jog_y $to [expr {min($width, 0.8)}]
    if {$current > 0} {
        set across [expr {max(min($width, 0.8), 0.6)}]
        via_block via3 $land_x $to $across $current
        via_block via2 $land_x $to $across $current
        # The via pads stand out of the line by their enclosure, so the line takes their width
        # down to the jog's lower edge, which leaves no notch on a short line.
        vwire metal4 $land_x [expr {$jog_y - $width / 2.0}] $to [expr {$across + 0.06}]
    } else {
        set across 0.4
        via3 $land_x $to
        via2 $land_x $to
    }
    block $net [expr {$land_x - $across / 2.0}] [expr {$to - 0.3}] [expr {$land_x + $across / 2.0}] [expr {$to + 0.3}]
}

# The cascode's drain strap rises in two lines on metal 3, then metal 4.
set cs_half [expr {[dict get $current cs] / 2.0}]
set line_w [expr {max(0.8, [width_for metal4 $cs_half])}]
set y_cas_top [expr {[dict get $cascode y2] + 0.9}]
foreach part {0.25 0.75} {
    set lx [expr {[dict get $cascode c0] + $part * ([dict get $cascode c1] - [dict get $cascode c0])}]
    segment out_cs $lx [dict get $cascode y_out] $y_cas_top $line_w
    via_block via3 $lx $y_cas_top $line_w $cs_half
    land out_cs $lx $y_cas_top $line_w $cs_half
}
set x_far [expr {max($ax2, [dict get $cascode x2]) + 2.0}]
land out_cg $cg_out_x $cg_out_y [width_for metal4 [dict get $current cg] 0.8] [dict get $current cg]

# XCpg joins the CG drain's line beside it rather than landing on its own, because the out_cs
# lines from the cascode pass over it towards the array.
set cpg_line [dict get $cpg line]
set cpg_join_y [expr {[dict get $cpg y2] + 0.6 + $cpg_line / 2.0}]
vwire metal4 [dict get $cpg top_x] [expr {[dict get $cpg y2] - 0.4}] [expr {$cpg_join_y + $cpg_line / 2.0}] $cpg_line
hwire metal4 [expr {[dict get $cpg top_x] - $cpg_line / 2.0}] $cg_out_x $cpg_join_y $cpg_line
foreach line $ct_lines {
    lassign $line lx ly width
    land out_cs $lx [expr {$ly - 0.4}] $width 0
}

# vdd: the port rises from the vdd strap at the alley's start, vdd@top drops beside it.
set vdd_port_x [expr {$x_alley + 3.0}]
set vdd_port_w [width_for metal4 [dict get $current supply] 2.0]
via_block via2 $vdd_port_x $y_vdd $vdd_port_w [dict get $current supply] h
via_block via3 $vdd_port_x $y_vdd $vdd_port_w [dict get $current supply] h
block vdd [expr {$vdd_port_x - $vdd_port_w / 2.0 - 0.1}] [expr {$y_vdd - 0.9}] [expr {$vdd_port_x + $vdd_port_w / 2.0 + 0.1}] [expr {$y_vdd + 0.9}]
set vdd_join_x [expr {$x_alley + 0.6}]
via2 $vdd_join_x $y_vdd
riser vdd@top $vdd_join_x $y_vdd [riser_width_for vdd@top 1.0] 1.0
reach vdd $vdd_join_x

# STRAPS
dict for {net span} $strap_span {
    lassign $span lo hi
    if {[string match leg* $net]} {
        set units [lsort -real [dict get $bars $net]]
        set hi [lindex $units end]
    }
    hwire metal2 [expr {$lo - 0.4}] [expr {$hi + 0.4}] [dict get $strap_y $net] [dict get $strap_width $net]
}
check_width "vdd strap" metal2 $vdd_width [expr {[dict get $current rcg] + [dict get $current rcs]}]
check_width "out_cs strap" metal2 $ocs_width [dict get $current rcs]
check_width "out_cg strap" metal2 $ocg_width [dict get $current rcg]

# The array ring ties to vss@top in the column between the alley and the trim capacitors.
set tie_x [expr {$ax1 + 0.265}]
m1m3 $tie_x [expr {$ay1 + 1.0}] v
riser vss@top $tie_x [expr {$ay1 + 1.0}]


# OUTPUT PORTS
# out_cg and out_cs leave over the array on lines of equal length, mirror images of each
# other about its centre, each above an Rcg unit, where no stub of the other strap passes.
set out_k [lsearch $roles rcg]
for {set k 0} {$k < $nx / 2} {incr k} {
    if {[lindex $roles $k] eq "rcg" && [lindex $roles [expr {$nx - 1 - $k}]] eq "rcg"} { set out_k $k }
}
foreach net {out_cg out_cs} k [list $out_k [expr {$nx - 1 - $out_k}]] {
    set x [bar_x $k]
    set y [dict get $strap_y $net]
    via3 $x $y
    via2 $x $y
    block $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# POWER JOINS
# Each pair of power tracks meets on risers at the left end and past the lower row's end.
set join_width [riser_width_for vss 1.0]
foreach net {vss vdd} offset {1.5 4.0} {
    foreach join_x [list [expr {-$offset}] [expr {$lower_end - 2.0 + $offset}]] {
        riser $net $join_x [track_y $net@top] $join_width 1.0
        riser $net@top $join_x [track_y $net] $join_width 1.0
    }
}

# CLASH CHECK
# Two metal 3 pieces of different nets must keep metal 3 spacing.
set pieces $blocks
foreach item $risers {
    lassign $item net x y width
    set ty [track_y $net]
    set half [expr {$width / 2.0}]
    lappend pieces [list $net [expr {$x - $half}] [expr {min($y, $ty) - 0.25}] [expr {$x + $half}] [expr {max($y, $ty) + 0.25}]]
}
set clashes 0
set count [llength $pieces]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $pieces $i] net1 ax1_ ay1_ ax2_ ay2_
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $pieces $j] net2 bx1_ by1_ bx2_ by2_
        if {[net_of $net1] eq [net_of $net2]} continue
        if {$ax1_ < $bx2_ + 0.3 && $bx1_ < $ax2_ + 0.3 && $ay1_ < $by2_ + 0.3 && $by1_ < $ay2_ + 0.3} {
            puts stderr "metal 3 clash: $net1 at ([format %.2f $ax1_], [format %.2f $ay1_]) and $net2 at ([format %.2f $bx1_], [format %.2f $by1_])"
            incr clashes
        }
    }
}
if {$clashes} { fail "$clashes metal 3 clashes" }

# RISERS AND TRACKS
set extent {}
foreach item $risers {
    lassign $item net x y width amps
    set ty [track_y $net]
    set tw [dict get $track_width $net]
    vwire metal3 $x $y $ty $width
    square metal3 $x $ty [expr {max($width, 0.45)}]
    if {$amps > 0} {
        set half [expr {$width / 2.0 - 0.03}]
        via_array via3 [expr {$x - $half}] [expr {$ty - $tw / 2.0 + 0.03}] [expr {$x + $half}] [expr {$ty + $tw / 2.0 - 0.03}] $amps
    } elseif {$width > 0.5} {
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

# PORTS
# Every port reaches the cell edge on metal 4 and is labelled over that whole piece.
select top cell
lassign [lmap value [select bbox] { expr {$value / 200.0} }] cell_x1 cell_y1 cell_x2 cell_y2
select clear
set edge_top [expr {$cell_y2 + 1.0}]
set edge_left [expr {$cell_x1 - 1.0}]

set port_width 0.86
set port_shapes {}
foreach net {out_cg out_cs} k [list $out_k [expr {$nx - 1 - $out_k}]] {
    set x [bar_x $k]
    dict set port_shapes $net [list [expr {$x - $port_width / 2.0}] [expr {[dict get $strap_y $net] - 0.4}] [expr {$x + $port_width / 2.0}] $edge_top]
}
dict set port_shapes rf_in [list [expr {$rfin_x - 1.0}] [expr {$y1 + 1.0}] [expr {$rfin_x + 1.0}] $edge_top]
dict set port_shapes vdd [list [expr {$vdd_port_x - $vdd_port_w / 2.0}] [expr {$y_vdd - 0.5}] [expr {$vdd_port_x + $vdd_port_w / 2.0}] $edge_top]
set vss_half [expr {[dict get $cs_box strap] / 2.0}]
dict set port_shapes vss [list [expr {[dict get $cs_box x2] + 0.2}] [expr {[dict get $cs_box y_vss] - $vss_half}] $x_edge [expr {[dict get $cs_box y_vss] + $vss_half}]]
foreach net {vg_cg ib_cs trim0 trim1 trim2 trim3 en settle} {
    set y [track_y $net]
    set half [expr {[dict get $track_width $net] / 2.0}]
    dict set port_shapes $net [list $edge_left [expr {$y - $half}] [expr {[lindex [dict get $extent $net] 1] + 0.6}] [expr {$y + $half}]]
}

set ports {rf_in out_cg out_cs vg_cg ib_cs trim0 trim1 trim2 trim3 en settle vdd vss}
set port_class {rf_in input out_cg output out_cs output vg_cg input ib_cs input trim0 input trim1 input trim2 input trim3 input en input settle input vdd inout vss inout}
set port_use {vdd power vss ground}
set index 0
foreach net $ports {
    lassign [dict get $port_shapes $net] x1 y1_ x2 y2_
    rect metal4 $x1 $y1_ $x2 $y2_
    box values [u $x1] [u $y1_] [u $x2] [u $y2_]
    label $net c metal4
    port make [incr index]
    port class [dict get $port_class $net]
    port use [expr {[dict exists $port_use $net] ? [dict get $port_use $net] : "signal"}]
}
foreach {net x y} [list cs_d [expr {[dict get $cs_box cs_first] + 0.5}] [dict get $cs_box y_csd] g_cs $x_g $y_gcs] {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c metal3
}

# RETURN RESISTANCE
# Equal currents enter a strap at the given points and leave at one end; the figure is the
# mean drop over the total current, the series resistance a source would see.
proc strap_ohm {points end ohm_per_um} {
    set distances [lsort -real [lmap x $points { expr {abs($x - $end)} }]]
    set count [llength $distances]
    set previous 0.0
    set volts 0.0
    set total 0.0
    set k 0
    foreach d $distances {
        set volts [expr {$volts + ($d - $previous) * $ohm_per_um * ($count - $k) / double($count)}]
        set total [expr {$total + $volts}]
        set previous $d
        incr k
    }
    expr {$total / $count}
}

proc sheet_of {layers width} {
    global sheet
    set conductance 0.0
    foreach layer $layers { set conductance [expr {$conductance + $width / [dict get $sheet $layer]}] }
    expr {1.0 / $conductance}
}

# CS source: source columns, via1 cuts, the stacked strap to the edge
set source_points {}
set count [expr {$cs_fingers + $diode_fingers + 2}]
set dio [symmetric_slots $count $diode_fingers]
for {set i 1} {$i < $count - 1} {incr i} {
    if {[lsearch $dio $i] < 0} {
        lappend source_points [expr {$x_cs + $ring_width + $clear + $i * 1.10 + 0.415 - 0.27}]
    }
}
set column_ohm [expr {[dict get $sheet metal1] * ($finger_w / 2.0) / 0.23 / 3.0}]
set cs_ohm [expr {($column_ohm + [dict get $cut_ohm via1] / [dict get $cs_box cuts]) / $cs_fingers \
    + [strap_ohm $source_points $x_edge [sheet_of {metal2 metal3 metal4} [dict get $cs_box strap]]]}]
puts [format "wurx_lna: CS source return %.3f ohm (metal 1 columns, %d via1 cuts a finger, metal 2 to 4 strap of %.1f um to the vss edge)" \
    $cs_ohm [dict get $cs_box cuts] [dict get $cs_box strap]]
if {$cs_ohm >= 1.0} { fail "CS source return of [format %.3f $cs_ohm] ohm" }

# CG gate: distributed poly of each finger fed from both ends, one poly contact and one mcon an end
set gate_sheet 48.2
set gate_contact [expr {152.0 + 9.3}]
set finger_ohm [expr {$gate_sheet * $finger_w / $finger_l / 12.0 + $gate_contact / 2.0}]
puts [format "wurx_lna: CG gate poly %.1f ohm (%d fingers contacted at both ends, %.0f ohm a finger)" \
    [expr {$finger_ohm / $cg_fingers}] $cg_fingers $finger_ohm]

# Loads: unit stubs to the vdd strap, the strap to the vdd port
foreach role {rcg rcs} {
    set stub [expr {[dict get $cut_ohm via1] / $unit_cuts + 2 * [dict get $cut_ohm via2] + [dict get $sheet metal3] * ($y_vdd - $y_top) / 0.3}]
    set points [dict get $bars $role]
    set ohm [expr {$stub / [llength $points] + [strap_ohm $points $vdd_port_x [expr {[dict get $sheet metal2] / $vdd_width}]] \
        + [dict get $cut_ohm via2] / [cuts_for via2 [dict get $current supply]] + [dict get $cut_ohm via3] / [cuts_for via3 [dict get $current supply]]}]
    puts [format "wurx_lna: %s return to vdd %.3f ohm" [string toupper $role 0 2] $ohm]
}

select top cell
lassign [lmap value [select bbox] { expr {$value / 200.0} }] x1 y1_ x2 y2_
property FIXED_BBOX [select bbox]
select clear
puts [format "wurx_lna: %.2f x %.2f um, %.0f um2, %d MOS fingers" [expr {$x2 - $x1}] [expr {$y2_ - $y1_}] [expr {($x2 - $x1) * ($y2_ - $y1_)}] $mos_fingers]

gds write $out/wurx_lna.gds
lef write $out/wurx_lna.lef -hide
quit -noprompt
