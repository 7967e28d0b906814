# SIZES
# Device sizes follow the leaf schematics. Widths are per finger, and every length is in um.
# The kit's MOS model covers fingers up to 10 um wide. A 50/1 PMOS finger simulates with about
# a hundredth of the current of five 10/1 fingers, so no finger is drawn wider.
set mir_r_w 20.0                ;# mirror degeneration rppd
set mir_r_l 30.75
set if_w 10.0                   ;# mirror source IF
set if_l 1.0
set if_fingers 160
set cas_w 10.0                  ;# mirror cascode
set cas_l 0.5
set cas_fingers 80
set md_w 6.25                   ;# ring-bias NMOS diode stack, 12 devices of 12 fingers
set md_l 1.0
set md_nf 12
set md_units 12
set mm_w 8.75                   ;# vsp copy stack, 12 devices of 6 fingers
set mm_l 1.0
set mm_nf 6
set mm_units 12
set mp_w 12.0                   ;# PMOS diode stack, 9 devices of 12 fingers
set mp_l 0.5
set mp_nf 12
set mp_units 9
set msp_w 4.4                   ;# stage vsp starve, 4 fingers
set msp_l 0.5
set msp_nf 4
set sp_w 3.0                    ;# stage inverter PMOS, 2 fingers
set sp_l 0.2
set sp_nf 2
set sn_w 3.0                    ;# stage inverter NMOS
set sn_l 0.2
set msn_w 2.5                   ;# stage vsn starve, 2 fingers
set msn_l 1.0
set msn_nf 2
set mst_w 2.0                   ;# start device
set mst_l 0.13
set tp1_w 0.5                   ;# tap buffer
set tp1_l 0.5
set tn1_w 0.3
set tn1_l 0.5
set tp2_w 1.0
set tp2_l 0.13
set tn2_w 0.5
set tn2_l 0.13

# SET-UP
set top [expr {[info exists env(MEGRING_TOP)] ? $env(MEGRING_TOP) : "megring_core"}]
set outdir [expr {[info exists env(MEGRING_OUT)] ? $env(MEGRING_OUT) : "build/layout"}]
file mkdir $outdir
cd $outdir
# Cells are drawn afresh each run, so no old view may be read back.
foreach view [glob -nocomplain *.mag *.ext] {file delete $view}

# DRAWING HELPERS
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}

# Wires are centred on their axis.
proc hwire {layer x0 x1 y w} {
    rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}
proc vwire {layer x y0 y1 w} {
    rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

# One cut with 0.05 um of metal around it on both sides.
array set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc via {layer x y} {
    foreach metal $::via_metals($layer) {
        rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# One device cell from the kit's generator, with its contact geometry read back from the saved view.
proc device {kind w l nf {contact top}} {
    set name [string map {. p} "${kind}_w${w}_l${l}_f${nf}_$contact"]
    if {[info exists ::geometry($name)]} {return $name}
    set parent [cellname list self]
    load $name
    box values 0 0 0 0
    set topc [expr {$contact eq "top"}]
    set params [dict merge [sg13g2::${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $topc botc [expr {1 - $topc}] \
             doports 0 viagate 0 conn_gates 0]]
    sg13g2::${kind}_draw $params
    save $name
    load $parent

    # Magic's views hold 200 units to the um.
    set columns {}
    set gates {}
    set section ""
    set fh [open $name.mag]
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} continue
        set box [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
        if {$section eq "ndiffc" || $section eq "pdiffc"} {lappend columns $box}
        if {$section eq "polycont"} {lappend gates $box}
    }
    close $fh
    set ::geometry($name) [list columns [lsort -real -index 0 $columns] gates [lsort -real -index 0 $gates]]
    return $name
}

# Place a device with its origin at x y; returns the columns as {x y0 y1} and the gate contacts as {x y}.
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
    set columns {}
    foreach c [dict get $::geometry($cell) columns] {
        lassign $c x0 y0 x1 y1
        lappend columns [list [expr {$x + ($x0 + $x1) / 2.0}] [expr {$y + $y0}] [expr {$y + $y1}]]
    }
    set gates {}
    foreach g [dict get $::geometry($cell) gates] {
        lassign $g x0 y0 x1 y1
        lappend gates [list [expr {$x + ($x0 + $x1) / 2.0}] [expr {$y + ($y0 + $y1) / 2.0}]]
    }
    return [list columns $columns gates $gates]
}

# Width of a placed device's columns, from its first to its last contact centre.
proc span {cell} {
    set c [dict get $::geometry($cell) columns]
    return [expr {([lindex $c end 0] + [lindex $c end 2] - [lindex $c 0 0] - [lindex $c 0 2]) / 2.0}]
}

# A contact column's M2 stub runs to a track and drops a via2 there.
proc column_to {column y} {
    lassign $column x y0 y1
    vwire metal2 $x [expr {min($y - 0.15, $y0)}] [expr {max($y + 0.15, $y1)}] 0.3
    via via2 $x $y
    lappend ::points([format %.3f $y]) $x
    # A short column's M1 is under the minimum area: lengthen it toward the track.
    if {$y1 - $y0 < 0.4} {
        if {$y < $y0} {vwire metal1 $x [expr {$y0 - 0.2}] $y1 0.3} else {vwire metal1 $x $y0 [expr {$y1 + 0.2}] 0.3}
    }
}

# A source column's M1 runs on to a rail.
proc column_rail {column y} {
    lassign $column x y0 y1
    vwire metal1 $x [expr {min($y, $y0)}] [expr {max($y, $y1)}] 0.3
    # The kit's via1 on the column leaves too little M2 on a short column.
    set mid [expr {($y0 + $y1) / 2.0}]
    vwire metal2 $x [expr {min($y0, $mid - 0.3)}] [expr {max($y1, $mid + 0.3)}] 0.3
}

# A gate contact's via1 sits 0.4 um out from the contact, clear of the drain and source metal.
proc gate_to {gate y} {
    lassign $gate x gy
    set out [expr {$y > $gy ? 0.4 : -0.4}]
    set vy [expr {$gy + $out}]
    vwire metal1 $x $gy $vy 0.3
    via via1 $x $vy
    vwire metal2 $x $vy $y 0.3
    via via2 $x $y
    lappend ::points([format %.3f $y]) $x
}

# Taps under a rail: ptap in the substrate or ntap in the well.
proc tap_strip {kind x0 x1 y0 y1} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x0 $y0 $x1 $y1
    rect $cont [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# ROWS
# A row is a list of slots, each {P N}, with a device given as {kind w l nf gate net-of-each-column}.
# PMOS sit bottom-aligned under vdd with their gate contacts below, NMOS top-aligned over vss with
# theirs above. M3 tracks run across three bands (N contacts, gates, P contacts), and nets found in
# two bands are joined by M2 links in one lane, at the row's right end or at a "links" slot. A "tap"
# slot is a well tap down the P devices' full height, for rows too tall for the tap under vdd alone.
# Ports are the tracks' left ends.
set track 0.7
set wire 0.3
set spread 0.7                  ;# extra lane beside a quiet link

proc row {cell slots {gap 1.3} {ports all} {quiet {}}} {
    global track wire
    array unset ::points
    load $cell

    # nets of each band
    set nnets {}; set pnets {}; set gn {}; set gp {}
    foreach slot $slots {
        if {$slot eq "links" || $slot eq "tap"} continue
        foreach dev $slot side {p n} {
            if {$dev eq ""} continue
            lassign $dev kind w l nf gate
            set cell_of($dev) [device $kind $w $l $nf [expr {$side eq "p" ? "bottom" : "top"}]]
            lappend g$side $gate
            foreach net [lrange $dev 5 end] {
                if {$net ne "vdd" && $net ne "vss"} {lappend ${side}nets $net}
            }
        }
    }
    set nnets [lsort -unique $nnets]
    set pnets [lsort -unique $pnets]
    set gboth {}
    foreach net [lsort -unique $gn] {if {$net in $gp} {lappend gboth $net}}
    set gnets {}
    foreach net [lsort -unique $gn] {if {$net ni $gboth} {lappend gnets $net}}
    lappend gnets {*}$gboth
    foreach net [lsort -unique $gp] {if {$net ni $gboth} {lappend gnets $net}}
    set has_n [expr {[llength $gn] > 0}]
    set has_p [expr {[llength $gp] > 0}]

    # heights
    set nh 0; set ph 0
    foreach {dev c} [array get cell_of] {
        set col [lindex [dict get $::geometry($c) columns] 0]
        set h [expr {[lindex $col 3] - [lindex $col 1]}]
        if {[string match *nmos* $c]} {set nh [expr {max($nh, $h)}]} else {set ph [expr {max($ph, $h)}]}
    }
    set y [expr {$has_n ? 1.5 : 0.0}]
    foreach net $nnets {set ny($net) $y; set y [expr {$y + $track}]}
    set ntop [expr {$has_n ? max($y + 0.5, 1.1 + $nh) : 0.0}]
    set y [expr {$ntop + 1.2}]
    foreach net $gnets {set gy($net) $y; set y [expr {$y + $track}]}
    set pbot [expr {$y + 0.5}]
    set y [expr {$pbot + 0.6}]
    foreach net $pnets {set py($net) $y; set y [expr {$y + $track}]}
    set vdd0 [expr {max($y, $pbot + $ph + 0.8)}]
    set vdd [expr {$vdd0 + 0.4}]
    set height [expr {$vdd0 + 0.8}]
    # A row of NMOS alone ends 0.6 um over its last gate track, with no well.
    if {!$has_p} {set height [expr {$pbot - 0.6}]}

    # devices, with an N device's first gate under its P device's first gate
    set x 1.2
    set well_taps {}
    set linked 0
    foreach slot $slots {
        if {$slot eq "links"} {
            set x [links $x [concat $nnets $gnets $pnets] ny gy py $vdd $quiet]
            set linked 1
            continue
        }
        if {$slot eq "tap"} {
            lappend well_taps $x
            set x [expr {$x + 0.9 + $gap}]
            continue
        }
        lassign $slot pdev ndev
        set sw 0
        if {$pdev ne ""} {
            set c $cell_of($pdev)
            set placed [place_edge $c [expr {$x + [span $c] / 2.0}] $pbot bottom]
            route_device $placed [lindex $pdev 4] [lrange $pdev 5 end] py gy $vdd
            set sw [span $c]
            set gx [lindex [dict get $placed gates] 0 0]
        }
        if {$ndev ne ""} {
            set c $cell_of($ndev)
            set g0 [lindex [dict get $::geometry($c) gates] 0]
            set c0 [lindex [dict get $::geometry($c) columns] 0]
            set cend [lindex [dict get $::geometry($c) columns] end]
            if {$pdev ne ""} {
                set centre [expr {$gx - ([lindex $g0 0] + [lindex $g0 2]) / 2.0 + ([lindex $c0 0] + [lindex $cend 2]) / 2.0}]
                set sw [expr {max($sw, [span $c] + ($centre - $x - [span $c] / 2.0))}]
            } else {
                set centre [expr {$x + [span $c] / 2.0}]
                set sw [span $c]
            }
            set placed [place_edge $c $centre $ntop top]
            route_device $placed [lindex $ndev 4] [lrange $ndev 5 end] ny gy 0.4
        }
        set x [expr {$x + $sw + $gap}]
    }
    set x [expr {$x - $gap + 1.3}]

    if {!$linked} {set x [links $x [concat $nnets $gnets $pnets] ny gy py $vdd $quiet]}
    set xend $x
    set width [expr {$x + 0.9}]

    # Tracks run between their outermost vias; ports run on to the row's left edge.
    foreach band {ny gy py} {
        foreach {net y} [array get $band] {
            set xs [lsort -real $::points([format %.3f $y])]
            set x0 [expr {[lindex $xs 0] - 0.15}]
            set x1 [expr {max([lindex $xs end] + 0.15, $x0 + 0.6)}]
            if {$ports eq "all" || "$band.$net" in $ports} {set x0 0}
            hwire metal3 $x0 $x1 $y $wire
        }
    }
    if {$has_n} {
        hwire metal1 0 $width 0.4 0.8
        tap_strip p 0.3 [expr {$width - 0.3}] 0.15 0.65
    }
    if {$has_p} {
        hwire metal1 0 $width $vdd 0.8
        tap_strip n 0.3 [expr {$width - 0.3}] [expr {$vdd0 + 0.15}] [expr {$vdd0 + 0.65}]
        foreach xt $well_taps {
            tap_strip n [expr {$xt + 0.15}] [expr {$xt + 0.75}] [expr {$pbot - 0.1}] [expr {$vdd0 + 0.15}]
            vwire metal1 [expr {$xt + 0.45}] [expr {$pbot - 0.1}] $vdd 0.6
        }
        rect nwell 0 [expr {$pbot - 0.9}] $width [expr {$height + 0.1}]
    }
    save $cell

    set result [dict create width $width height $height vss 0.4 xend $xend]
    if {$has_p} {dict set result vdd $vdd}
    foreach band {ny gy py} {foreach {net y} [array get $band] {dict set result $band.$net $y}}
    return $result
}

# Nets found in two bands, and dummy gates, get an M2 link each; returns the x after the lane.
# A quiet net's link keeps a free lane on each side, to keep its coupling low.
proc links {x nets nband gband pband vdd {quiet {}}} {
    upvar $nband ny $gband gy $pband py
    set last ""
    foreach net [lsort -unique $nets] {
        set ys {}
        foreach band {ny gy py} {if {[info exists ${band}($net)]} {lappend ys [set ${band}($net)]}}
        if {$net eq "vss"} {lappend ys 0.4}
        if {$net eq "vdd"} {lappend ys $vdd}
        if {[llength $ys] < 2} continue
        if {$last ne "" && ($net in $quiet || $last in $quiet)} {set x [expr {$x + $::spread}]}
        set last $net
        set ys [lsort -real $ys]
        vwire metal2 $x [lindex $ys 0] [lindex $ys end] $::wire
        foreach y $ys {
            if {($net eq "vss" && $y == 0.4) || ($net eq "vdd" && $y == $vdd)} {
                via via1 $x $y
            } else {
                via via2 $x $y
                lappend ::points([format %.3f $y]) $x
            }
        }
        set x [expr {$x + $::track}]
    }
    return [expr {$x - $::track + 1.3}]
}

# Columns go to their tracks or rails, gates to their gate track.
proc route_device {placed gate nets tracks gates rail} {
    upvar $tracks ty $gates gy
    foreach column [dict get $placed columns] net $nets {
        if {$net eq "vdd" || $net eq "vss"} {column_rail $column $rail} else {column_to $column $ty($net)}
    }
    foreach g [dict get $placed gates] {gate_to $g $gy($gate)}
}

# STAGE WITH ITS TAP
proc unit_cell {} {
    foreach v {msp_w msp_l msp_nf sp_w sp_l sp_nf sn_w sn_l msn_w msn_l msn_nf mst_w mst_l
               tp1_w tp1_l tn1_w tn1_l tp2_w tp2_l tn2_w tn2_l} {global $v}
    # The inverter PMOS has out on its middle column only, which halves the node's drain junction.
    set slots [list \
        [list [concat sg13_lv_pmos $msp_w $msp_l $msp_nf vsp [alternate np vdd $msp_nf]] \
              [concat sg13_lv_nmos $msn_w $msn_l $msn_nf vsn [alternate nn vss $msn_nf]]] \
        [list [concat sg13_lv_pmos $sp_w $sp_l $sp_nf in [alternate np out $sp_nf]] \
              [list sg13_lv_nmos $sn_w $sn_l 1 in out nn]] \
        [list [list sg13_lv_pmos $mst_w $mst_l 1 rst out vdd] ""] \
        links \
        [list [list sg13_lv_pmos $tp1_w $tp1_l 1 out mid vdd] [list sg13_lv_nmos $tn1_w $tn1_l 1 out mid vss]] \
        [list [list sg13_lv_pmos $tp2_w $tp2_l 1 mid t vdd] [list sg13_lv_nmos $tn2_w $tn2_l 1 mid t vss]]]
    set ::unit [row megring_unit $slots 1.3 {gy.in gy.out gy.rst gy.vsp gy.vsn py.t} {in out}]
}

# Drain and source nets of a multi-finger device, drain first.
proc alternate {drain source nf} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {lappend nets [expr {$i % 2 ? $source : $drain}]}
    return $nets
}

proc iota {n} {
    set l {}
    for {set i 0} {$i < $n} {incr i} {lappend l $i}
    return $l
}

# Place a device so that its contacts start (bottom) or end (top) at y.
proc place_edge {cell x y edge} {
    set c [lindex [dict get $::geometry($cell) columns] 0]
    set c0 [lindex [dict get $::geometry($cell) columns] 0 0]
    set c1 [lindex [dict get $::geometry($cell) columns] end 2]
    set xo [expr {$x - ($c0 + $c1) / 2.0}]
    if {$edge eq "bottom"} {set yo [expr {$y - [lindex $c 1]}]} else {set yo [expr {$y - [lindex $c 3]}]}
    return [place $cell $xo $yo]
}

# RING
# The stages are stacked in folded order (0, 14, 1, 13, ... from the bottom), so every node spans two
# rows. Node wires run on M4 left of the stages, alternating between two tracks in each direction,
# and each is drawn to the same length. Bias lines sit further left; the supply straps sit right.
proc ring_column {cell} {
    global track wire
    set u $::unit
    set w [dict get $u width]
    set pitch [expr {[dict get $u height] + 0.6}]
    set yi [dict get $u gy.in]
    set yo [dict get $u gy.out]
    for {set i 0} {$i < 15} {incr i} {set pos($i) [expr {$i <= 7 ? 2 * $i : 2 * (14 - $i) + 1}]}
    # Node tracks sit 1.2 um apart, and rst_n sits farthest out, to keep coupling between nodes low.
    foreach k {0 1 2 3 4} {set tx($k) [expr {-1.0 - 1.2 * $k}]}
    set xvsp -7.2; set xvsn -8.0; set xrst -8.8; set xleft -9.6
    set xvdd [expr {$w + 1.6}]; set xvss [expr {$w + 4.2}]
    set length [expr {2 * $pitch + abs($yo - $yi)}]
    load $cell

    for {set i 0} {$i < 15} {incr i} {
        set y0 [expr {$pos($i) * $pitch}]
        box values 0 $y0 0 $y0
        getcell megring_unit child 0 0
        identify xstage$i

        # in and out reach the farthest node track, so every stub has the same length
        foreach n {in out} {hwire metal3 [expr {$tx(4) - 0.15}] 0 [expr {$y0 + [dict get $u gy.$n]}] $wire}
        hwire metal3 $xvsp 0 [expr {$y0 + [dict get $u gy.vsp]}] $wire
        via via3 $xvsp [expr {$y0 + [dict get $u gy.vsp]}]
        hwire metal3 $xvsn 0 [expr {$y0 + [dict get $u gy.vsn]}] $wire
        via via3 $xvsn [expr {$y0 + [dict get $u gy.vsn]}]
        hwire metal3 $xleft 0 [expr {$y0 + [dict get $u py.t]}] $wire
        set yr [expr {$y0 + [dict get $u gy.rst]}]
        # Only stage 0 takes rst_n. The other start devices are tied off to the vdd strap.
        if {$i == 0} {
            hwire metal3 $xrst 0 $yr $wire
            via via3 $xrst $yr
        } else {
            hwire metal3 0 $xvdd $yr $wire
            via via3 $xvdd $yr
        }

        # rails to the straps
        foreach net {vdd vss} x [list $xvdd $xvss] {
            set y [expr {$y0 + [dict get $u $net]}]
            hwire metal1 $w [expr {$x + 0.6}] $y 0.8
            via via1 [expr {$x - 0.6}] $y
            hwire metal2 [expr {$x - 0.75}] [expr {$x + 0.15}] $y $wire
            via via2 $x $y
            hwire metal3 [expr {$x - 0.15}] [expr {$x + 0.75}] $y $wire
            via via3 [expr {$x + 0.6}] $y
        }
    }

    # node wires
    for {set i 0} {$i < 15} {incr i} {
        set a $pos($i)
        set b $pos([expr {($i + 1) % 15}])
        set yout [expr {$a * $pitch + $yo}]
        set yin [expr {$b * $pitch + $yi}]
        if {$i == 7 || $i == 14} {set k 4} elseif {$i < 7} {set k [expr {$i % 2}]} else {set k [expr {2 + $i % 2}]}
        set lo [expr {min($yout, $yin)}]
        set hi [expr {max($yout, $yin)}]
        if {$i == 7} {set lo [expr {$hi - $length}]} else {set hi [expr {$lo + $length}]}
        vwire metal4 $tx($k) $lo $hi $wire
        via via3 $tx($k) $yout
        via via3 $tx($k) $yin
        box values $tx($k) [expr {($yout + $yin) / 2.0}] $tx($k) [expr {($yout + $yin) / 2.0}]
        label n$i c metal4
    }

    # bias lines and straps
    set top [expr {15 * $pitch}]
    foreach x [list $xrst $xvsp $xvsn] {vwire metal4 $x -1.0 $top $wire}
    foreach x [list $xvdd $xvss] {vwire metal4 $x -1.0 $top 2.0}
    save $cell
    set ::ring [dict create width [expr {$xvss + 1.0 - $xleft}] height $top left $xleft \
        rst $xrst vsp $xvsp vsn $xvsn vdd $xvdd vss $xvss pitch $pitch \
        t [lmap i [iota 15] {expr {$pos($i) * $pitch + [dict get $u py.t]}}]]
}

# BLOCK WIRING
# A row placed at x0 y0 reaches a vertical M4 line left of it from a track's left end, and its
# rails reach a strap through a staggered via1, via2, via3.
proc track_to {ports key x0 y0 xline} {
    set y [expr {$y0 + [dict get $ports $key]}]
    hwire metal3 [expr {$xline - 0.15}] $x0 $y $::wire
    via via3 $xline $y
}

proc rail_to {ports net x0 y0 xstrap} {
    set y [expr {$y0 + [dict get $ports $net]}]
    if {$xstrap < $x0} {set xa [expr {$xstrap - 0.6}]; set xb $x0; set d 1} else {set xa [expr {$x0 + [dict get $ports width]}]; set xb [expr {$xstrap + 0.6}]; set d -1}
    hwire metal1 $xa $xb $y 0.8
    via via1 [expr {$xstrap + $d * 0.6}] $y
    hwire metal2 [expr {$xstrap + $d * 0.75}] [expr {$xstrap - $d * 0.15}] $y $::wire
    via via2 $xstrap $y
    hwire metal3 [expr {$xstrap + $d * 0.15}] [expr {$xstrap - $d * 0.75}] $y $::wire
    via via3 [expr {$xstrap - $d * 0.6}] $y
}

proc place_cell {cell x y {instance ""} {orient ""}} {
    box values $x $y $x $y
    if {$orient eq ""} {getcell $cell child 0 0} else {getcell $cell $orient child 0 0}
    if {$instance ne ""} {identify $instance}
}

# One resistor cell from the kit's generator, with its two terminal contacts read back, bottom first.
proc resistor {w l} {
    set name [string map {. p} "rppd_w${w}_l${l}"]
    if {![info exists ::geometry($name)]} {
        set parent [cellname list self]
        load $name
        box values 0 0 0 0
        sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l guard 0 bar 0 doports 0]]
        save $name
        load $parent
        set terminals {}
        set section ""
        set fh [open $name.mag]
        foreach line [split [read $fh] \n] {
            if {[regexp {^<< (\S+) >>} $line -> section]} continue
            if {$section eq "polycont" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
                lappend terminals [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
            }
        }
        close $fh
        set ::geometry($name) [lsort -real -index 1 $terminals]
    }
    return $name
}

# MIRRORS
# IF units of mirror P and N run P N N P along each row and the next row starts with the other side,
# so the two sources share one centroid. Cascodes are drawn the same way in their own rows.
# A well tap stands at both ends of a row and after every tap_every units. The tap under vdd
# alone covers fingers up to about 18 um (LU.a, 20 um), so 10 um fingers need no inner taps.
set if_per_row 40
set cas_per_row 20
set tap_every 40

proc unit_rows {prefix dev count per_row nets_p nets_n gate_p gate_n dummy} {
    set sequence {}
    for {set i 0} {$i < $count} {incr i} {if {$i % 2} {lappend sequence n p} else {lappend sequence p n}}
    set rows {}
    set r 0
    while {[llength $sequence] > 0} {
        set units [lrange $sequence 0 [expr {$per_row - 1}]]
        set sequence [lrange $sequence $per_row end]
        if {$r % 2} {set units [lmap u $units {expr {$u eq "p" ? "n" : "p"}}]}
        set slots [list tap [list $dummy ""]]
        foreach u $units k [iota [llength $units]] {
            if {$k > 0 && $k % $::tap_every == 0} {lappend slots tap}
            if {$u eq "p"} {lappend slots [list [concat $dev $gate_p $nets_p] ""]} else {lappend slots [list [concat $dev $gate_n $nets_n] ""]}
        }
        lappend slots [list $dummy ""] tap
        set key [join $units ""]
        if {![info exists cells($key)]} {
            set cells($key) ${prefix}_row[array size cells]
            set ports($key) [row $cells($key) $slots 0.6]
        }
        lappend rows $cells($key) $ports($key)
        incr r
    }
    return $rows
}

# Whether a row placed at y has a track or rail within 1 um of one of the given wires.
proc crosses {ports y wire_ys} {
    foreach key [dict keys $ports] {
        if {![string match {[ngp]y.*} $key] && $key ni {vdd vss}} continue
        foreach wire_y $wire_ys {if {abs($y + [dict get $ports $key] - $wire_y) < 1.0} {return 1}}
    }
    return 0
}

proc mirror_block {cell} {
    foreach v {if_w if_l if_fingers cas_w cas_l cas_fingers mir_r_w mir_r_l if_per_row cas_per_row} {global $v}
    set ifdev [list sg13_lv_pmos $if_w $if_l 1]
    set casdev [list sg13_lv_pmos $cas_w $cas_l 1]
    set if_rows [unit_rows mirror_if $ifdev $if_fingers $if_per_row {xp fsp} {xn fsn} vbp vbp [concat $ifdev vdd vdd vdd]]
    set cas_rows [unit_rows mirror_cas $casdev $cas_fingers $cas_per_row {irp xp} {irn xn} vbpc vbpc [concat $casdev vdd vdd vdd]]
    set rname [resistor $mir_r_w $mir_r_l]
    load $cell

    # lines left of the rows
    set nets {xp xn fsp fsn vbp vbpc irp irn}
    foreach net $nets k [iota [llength $nets]] {set line($net) [expr {-1.2 - 0.8 * $k}]}
    set xvdd [expr {$line(irn) - 2.0}]

    # degeneration resistors under the rows, fs terminal up
    set rgeo $::geometry($rname)
    set rh [expr {[lindex $rgeo 1 3] - [lindex $rgeo 0 1]}]
    set y [expr {$rh + 3.0}]
    set x 0
    set terminal_ys [list [expr {$rh + 2.0}]]
    foreach side {p n} {
        set xr [expr {$x + $mir_r_w / 2.0 + 1.0}]
        set yr [expr {1.5 - [lindex $rgeo 0 1]}]
        place_cell $rname $xr $yr xr1$side
        foreach t $rgeo net [list vdd fs$side] {
            set ty [expr {$yr + ([lindex $t 1] + [lindex $t 3]) / 2.0}]
            lappend terminal_ys $ty
            foreach k {-1 0 1} {via via2 [expr {$xr + $k * $mir_r_w / 3.0}] $ty}
            if {$net eq "fsn"} {
                # Mirror N's terminal leaves to the right and comes back above both resistors.
                set xj [expr {$xr + $mir_r_w / 2.0 + 1.0}]
                hwire metal3 [expr {$xr - $mir_r_w / 3.0}] [expr {$xj + 0.15}] $ty $::wire
                via via3 $xj $ty
                vwire metal4 $xj $ty [expr {$rh + 2.0}] $::wire
                via via3 $xj [expr {$rh + 2.0}]
                hwire metal3 [expr {$line(fsn) - 0.15}] $xj [expr {$rh + 2.0}] $::wire
                via via3 $line(fsn) [expr {$rh + 2.0}]
                continue
            }
            set xl [expr {$net eq "vdd" ? $xvdd : $line($net)}]
            hwire metal3 [expr {$xl - 0.15}] [expr {$xr + $mir_r_w / 3.0}] $ty $::wire
            via via3 $xl $ty
        }
        set x [expr {$x + $mir_r_w + 3.0}]
    }

    # The cascode rows stand right of the resistors, and the IF rows go above both. Their tracks
    # and rails pass over the resistor bodies, so a row moves up until they clear the terminal wires.
    set rows {}
    set ycas 3.5
    set width $x
    foreach {rcell ports} $cas_rows {lappend rows $rcell $ports [expr {$x + 1.5}]}
    foreach {rcell ports} $if_rows {lappend rows $rcell $ports 0}
    foreach {rcell ports x0} $rows {
        if {$x0 > 0} {
            set yrow $ycas
            while {[crosses $ports $yrow $terminal_ys]} {set yrow [expr {$yrow + 0.5}]}
        } else {
            set yrow [expr {max($y, $ycas)}]
        }
        place_cell $rcell $x0 $yrow
        foreach key [dict keys $ports] {
            set net [lindex [split $key .] 1]
            if {[info exists line($net)]} {track_to $ports $key $x0 $yrow $line($net)}
        }
        rail_to $ports vdd $x0 $yrow $xvdd
        if {$x0 > 0} {set ycas [expr {$yrow + [dict get $ports height] + 0.6}]} else {set y [expr {$yrow + [dict get $ports height] + 0.6}]}
        set width [expr {max($width, $x0 + [dict get $ports width])}]
    }
    foreach net $nets {vwire metal4 $line($net) -1.0 $y $::wire}
    vwire metal4 $xvdd -1.0 $y 2.0
    save $cell
    set lines [array get line]
    set ::mirror [dict create width $width height $y lines $lines vdd $xvdd left [expr {$xvdd - 1.5}]]
}

# RING BIAS
# Each stack has rows of its own: the NMOS diodes at the bottom, the vsp copies over them and the
# PMOS diodes on top. Units of ring P and N alternate P N N P along a row, the next row starts with
# the other ring, and a two-finger dummy closes each end. Nine PMOS units a ring can't share one
# centroid on a grid, so ring P's sits a ninth of a unit left of ring N's.
set md_per_row 4
set mm_per_row 8
set mp_per_row 6
set dummy_nf 2

# Ring of each unit, row by row.
proc centroid_rows {per_row rows} {
    set pattern [lmap k [iota $per_row] {lindex {p n n p} [expr {$k % 4}]}]
    set result {}
    foreach r [iota $rows] {
        if {$r % 2} {lappend result [lmap u $pattern {expr {$u eq "p" ? "n" : "p"}}]} else {lappend result $pattern}
    }
    return $result
}

# Units from top to bottom, the net between units k-1 and k named by inner with k.
proc series_stack {device gate top bottom inner units} {
    set chain [list $top]
    for {set k 1} {$k < $units} {incr k} {lappend chain [format $inner $k]}
    lappend chain $bottom
    set stack {}
    foreach k [iota $units] {
        lappend stack [concat $device $gate [alternate [lindex $chain $k] [lindex $chain $k+1] [lindex $device 3]]]
    }
    return $stack
}

proc dummy {kind w l rail} {
    return [concat $kind $w $l $::dummy_nf $rail [lrepeat [expr {$::dummy_nf + 1}] $rail]]
}

# Rows of one stack for both rings, on the N or P side of their slots. A net that leaves its row,
# a bias net or a link to the next row, gets a port on its gate track if it has one.
proc stack_rows {prefix side stack_p stack_n per_row dummy} {
    set count [expr {2 * [llength $stack_p] / $per_row}]
    set next(p) 0
    set next(n) 0
    set units {}
    foreach pattern [centroid_rows $per_row $count] {
        set row_units {}
        foreach u $pattern {
            lappend row_units [lindex [set stack_$u] $next($u)]
            incr next($u)
        }
        lappend units $row_units
    }

    foreach row_units $units r [iota $count] {
        foreach dev $row_units {
            foreach net [lrange $dev 4 end] {
                if {$net ni {vdd vss}} {dict lappend rows_of $net $r}
            }
        }
    }

    set rows {}
    foreach row_units $units r [iota $count] {
        set slots {}
        set gates {}
        foreach dev [concat [list $dummy] $row_units [list $dummy]] {
            if {$side eq "p"} {lappend slots [list $dev ""]} else {lappend slots [list "" $dev]}
            lappend gates [lindex $dev 4]
        }
        if {$side eq "p"} {set slots [concat tap $slots tap]}
        set ports {}
        dict for {net in_rows} $rows_of {
            if {$r ni $in_rows} continue
            if {[string match vs?_? $net] || [llength [lsort -unique $in_rows]] > 1} {
                lappend ports [expr {$net in $gates ? "gy.$net" : "${side}y.$net"}]
            }
        }
        set cell ${prefix}_row$r
        lappend rows $cell [dict merge [row $cell $slots 0.6 $ports] [list leaving $ports]]
    }
    return $rows
}

# Bias lines stand left of the rows at the x of the mirror's lines, vsn of each ring over its
# mirror's output. Links between rows of one stack take one of two lanes of their ring by row.
proc ringbias_block {cell} {
    foreach v {md_w md_l md_nf md_units mm_w mm_l mm_nf mm_units mp_w mp_l mp_nf mp_units
               md_per_row mm_per_row mp_per_row} {global $v}
    set md [list sg13_lv_nmos $md_w $md_l $md_nf]
    set mm [list sg13_lv_nmos $mm_w $mm_l $mm_nf]
    set mp [list sg13_lv_pmos $mp_w $mp_l $mp_nf]
    foreach r {p n} {
        set md_$r [series_stack $md vsn_$r vsn_$r vss md%d_$r $md_units]
        set mm_$r [series_stack $mm vsn_$r vsp_$r vss mm%d_$r $mm_units]
        set mp_$r [series_stack $mp vsp_$r vsp_$r vdd mp%d_$r $mp_units]
    }
    set groups [list \
        [stack_rows ringbias_md n $md_p $md_n $md_per_row [dummy sg13_lv_nmos $md_w $md_l vss]] \
        [stack_rows ringbias_mm n $mm_p $mm_n $mm_per_row [dummy sg13_lv_nmos $mm_w $mm_l vss]] \
        [stack_rows ringbias_mp p $mp_p $mp_n $mp_per_row [dummy sg13_lv_pmos $mp_w $mp_l vdd]]]
    load $cell

    # lines
    foreach net {lane_p0 lane_p1 lane_n0 lane_n1 vsp_p vsp_n vsn_p vsn_n} k [iota 8] {
        set line($net) [expr {-1.2 - 0.8 * $k}]
    }
    set xvdd [expr {$line(vsn_n) - 2.0}]

    # rows, with each port's track taken to its line
    set y 0
    set width 0
    set placed {}
    foreach group $groups {
        foreach {rcell ports} $group r [iota [expr {[llength $group] / 2}]] {
            place_cell $rcell 0 $y
            foreach key [dict get $ports leaving] {
                set net [lindex [split $key .] 1]
                if {![info exists line($net)]} {
                    set line($net) $line(lane_[string index $net end][expr {$r % 2}])
                }
                track_to $ports $key 0 $y $line($net)
                lappend ys($net) [expr {$y + [dict get $ports $key]}]
            }
            if {[dict exists $ports vdd]} {rail_to $ports vdd 0 $y $xvdd}
            lappend placed $y $ports
            set width [expr {max($width, [dict get $ports width])}]
            set y [expr {$y + [dict get $ports height] + 0.6}]
        }
    }
    set height [expr {$y - 0.6}]

    foreach {net values} [array get ys] {
        set ys_sorted [lsort -real $values]
        if {[string match vs?_? $net]} {
            set y0 [expr {[string match vsn* $net] ? 0 : [lindex $ys_sorted 0] - 0.15}]
            vwire metal4 $line($net) $y0 $height $::wire
        } else {
            vwire metal4 $line($net) [expr {[lindex $ys_sorted 0] - 0.15}] [expr {[lindex $ys_sorted end] + 0.15}] $::wire
        }
    }
    vwire metal4 $xvdd 0 $height 2.0
    save $cell
    set ::ringbias [dict create width $width height $height vdd $xvdd rows $placed \
        lines [list vsn_p $line(vsn_p) vsn_n $line(vsn_n) vsp_p $line(vsp_p) vsp_n $line(vsp_n)]]
}

# CORE
# Mirrors at the bottom, the ring-bias rows over them, and the two rings on top, ring N mirrored so
# that their supply straps face each other across the grounded shield. Supplies and rst_n leave on
# M5 bars along the top edge, taps on M3 at the sides, and the front-end nets on M4 at the bottom.
# Stacked vias keep 0.6 um pads on the inner metals for their minimum area.
proc via_stack {x y layers} {
    foreach layer $layers {
        foreach metal $::via_metals($layer) {rect $metal [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
        via $layer $x $y
    }
}

proc bar_via {x y w} {
    for {set dx [expr {-$w / 2.0 + 0.4}]} {$dx <= $w / 2.0 - 0.4} {set dx [expr {$dx + 0.6}]} {via via4 [expr {$x + $dx}] $y}
}

proc core {} {
    global wire
    unit_cell
    ring_column megring_ring
    mirror_block megring_mirrors
    ringbias_block megring_ringbias2
    set m $::mirror; set b $::ringbias; set r $::ring
    load megring_core

    # floorplan
    set xm [expr {5.0 - [dict get $m left]}]
    set ym 4.0
    set xb $xm
    set yb [expr {$ym + [dict get $m height] + 3.0}]
    set xp [expr {$xm + 6.0 - [dict get $r left]}]
    set xn [expr {$xp + 2 * ([dict get $r vss] + 1.0) + 5.0}]
    set yr [expr {$yb + [dict get $b height] + 6.0}]
    set yt [expr {$yr + [dict get $r height]}]
    set right [expr {max($xm + [dict get $m width], $xb + [dict get $b width], $xn - [dict get $r left]) + 6.0}]
    set height [expr {$yt + 10.0}]

    puts [format "Floorplan: mirrors at %.2f %.2f, ring bias at %.2f %.2f, rings at %.2f and %.2f, %.2f, core %.2f x %.2f um" \
        $xm $ym $xb $yb $xp $xn $yr $right $height]
    place_cell megring_mirrors $xm $ym xmirrors
    place_cell megring_ringbias2 $xb $yb xringbias
    place_cell megring_ring $xp $yr xringp
    place_cell megring_ring $xn $yr xringn h
    foreach {net x} [dict get $m lines] {set mline($net) [expr {$xm + $x}]}

    # front-end nets to the bottom edge
    foreach net {xp xn vbp vbpc} {
        vwire metal4 $mline($net) 0 $ym $wire
        pin $net metal4 $mline($net) 0.3
    }

    # mirror outputs up to the vsn lines
    foreach side {p n} {
        vwire metal4 $mline(ir$side) [expr {$ym + [dict get $m height]}] [expr {$yb + 0.15}] $wire
    }

    # bias lines to the rings, each on its own M3 jog over the ring-bias rows
    set y [expr {$yb + [dict get $b height] + 1.0}]
    foreach side {p n} x0 [list $xp $xn] sign {1 -1} {
        foreach net {vsp vsn} {
            set x [expr {$x0 + $sign * [dict get $r $net]}]
            set xl [expr {$xb + [dict get $b lines ${net}_$side]}]
            vwire metal4 $xl [expr {$yb + [dict get $b height]}] $y $wire
            via via3 $xl $y
            hwire metal3 [expr {$xl - 0.15}] [expr {$x + 0.15}] $y $wire
            via via3 $x $y
            vwire metal4 $x $y [expr {$yr - 1.0}] $wire
            set y [expr {$y + 0.8}]
        }
    }

    # taps to the sides
    foreach side {p n} x0 [list $xp $xn] sign {1 -1} edge [list 0 $right] {
        foreach y [dict get $r t] i [iota 15] {
            set xl [expr {$x0 + $sign * [dict get $r left]}]
            hwire metal3 $edge $xl [expr {$yr + $y}] $wire
            pin t$side$i metal3 [expr {$edge + $sign * 0.3}] [expr {$yr + $y}]
        }
    }

    # top bars: vss, vdd, rst_n
    set yvss [expr {$yt + 2.5}]
    set yvdd [expr {$yt + 5.5}]
    set yrst [expr {$yt + 8.5}]
    hwire metal5 3.0 [expr {$right - 0.5}] $yvss 2.0
    hwire metal5 3.0 [expr {$right - 3.0}] $yvdd 2.0
    hwire metal5 3.0 [expr {$right - 3.0}] $yrst 1.0
    pin vss metal5 [expr {$right / 2.0}] $yvss
    pin vdd metal5 [expr {$right / 2.0}] $yvdd
    pin rst_n metal5 [expr {$right / 2.0}] $yrst
    foreach x0 [list $xp $xn] sign {1 -1} {
        set x [expr {$x0 + $sign * [dict get $r rst]}]
        vwire metal4 $x [expr {$yt - 0.5}] $yrst $wire
        via via4 $x $yrst
        foreach net {vss vdd} y [list $yvss $yvdd] {
            set x [expr {$x0 + $sign * [dict get $r $net]}]
            vwire metal4 $x [expr {$yt - 0.5}] [expr {$y + 1.0}] 2.0
            bar_via $x $y 2.0
        }
    }

    # mirror and ring-bias vdd: an M5 strap up the left side, under the vss bar on M4
    set xv [expr {$xm + [dict get $m vdd]}]
    vwire metal5 $xv [expr {$ym - 1.0}] [expr {$yvss - 2.0}] 2.0
    for {set y [expr {$ym + 1.0}]} {$y < $yb + [dict get $b height] - 1.0} {set y [expr {$y + 8.0}]} {bar_via $xv $y 2.0}
    vwire metal4 $xv [expr {$ym + [dict get $m height] - 1.0}] [expr {$yb + 1.0}] 2.0
    vwire metal4 $xv [expr {$yvss - 3.0}] [expr {$yvdd + 1.0}] 2.0
    bar_via $xv [expr {$yvss - 2.5}] 2.0
    bar_via $xv $yvdd 2.0

    # ring-bias vss and the tap ring: an M5 strap up the ring's right side to the vss bar
    set xs [expr {$right - 1.1}]
    set rails {}
    foreach {y ports} [dict get $b rows] {
        if {[dict exists $ports vdd]} continue
        rail_to $ports vss $xb [expr {$yb + $y}] [expr {$xs - 0.4}]
        bar_via $xs [expr {$yb + $y + 0.4}] 1.2
        lappend rails [expr {$yb + $y + 0.4}]
    }
    vwire metal4 [expr {$xs - 0.4}] [expr {[lindex $rails 0] - 0.8}] [expr {[lindex $rails end] + 0.8}] 2.0
    vwire metal5 $xs 0.5 [expr {$yvss + 1.0}] 1.2
    tap_ring 0.5 0.5 [expr {$right - 0.5}] [expr {$height - 0.5}]
    for {set y 2.0} {$y < $yb - 2.0} {set y [expr {$y + 10.0}]} {via_stack $xs $y {via1 via2 via3 via4}}
    set xsh [expr {($xp + $xn) / 2.0}]
    rect psd [expr {$xsh - 0.6}] [expr {$yr - 1.5}] [expr {$xsh + 0.6}] [expr {$yt + 0.5}]
    rect psc [expr {$xsh - 0.5}] [expr {$yr - 1.4}] [expr {$xsh + 0.5}] [expr {$yt + 0.4}]
    foreach layer {metal1 metal2 metal3 metal4} {vwire $layer $xsh [expr {$yr - 1.5}] [expr {$yt + 0.5}] 2.0}
    for {set y [expr {$yr - 1.0}]} {$y < $yt} {set y [expr {$y + 10.0}]} {via_stack $xsh $y {via1 via2 via3}}
    vwire metal4 $xsh $yt [expr {$yvss + 1.0}] 2.0
    bar_via $xsh $yvss 2.0

    save megring_core
    set ::core [dict create width $right height $height]
}

proc tap_ring {x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 1.2}] $x0 [expr {$y1 - 1.2}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + 1.2}] $y1 [expr {$x1 - 1.2}] $y0 $x1 $y1] {
        rect psd $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 1.2}] $x0 [expr {$y1 - 1.2}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + 1.2}] $y1 [expr {$x1 - 1.2}] $y0 $x1 $y1] {
        rect psc [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
}

# SCRATCH TOPS
proc finish {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        puts "DRC $cell: [llength $boxes] x $why: [lrange $boxes 0 1]"
    }
    save $cell
    gds write $cell.gds
}

if {$top eq "megring_unit"} {
    unit_cell
    load megring_unit
    foreach n {in out rst vsp vsn} {pin $n metal3 0.2 [dict get $unit gy.$n]}
    pin t metal3 0.2 [dict get $unit py.t]
    pin vdd metal1 0.2 [dict get $unit vdd]
    pin vss metal1 0.2 [dict get $unit vss]
    finish megring_unit
    quit -noprompt
}

if {$top eq "megring_mirrors"} {
    mirror_block megring_mirrors
    load megring_mirrors
    foreach {net x} [dict get $mirror lines] {if {$net ni {fsp fsn}} {pin $net metal4 $x -0.8}}
    pin vdd metal4 [dict get $mirror vdd] -0.8
    finish megring_mirrors
    quit -noprompt
}

if {$top eq "megring_ringbias2"} {
    ringbias_block megring_ringbias2
    load megring_ringbias2
    set top_y [expr {[dict get $ringbias height] - 0.3}]
    foreach {n x} [dict get $ringbias lines] {pin $n metal4 $x $top_y}
    pin vdd metal4 [dict get $ringbias vdd] $top_y
    pin vss metal1 0.2 0.4
    finish megring_ringbias2
    quit -noprompt
}

if {$top eq "megring_column"} {
    unit_cell
    ring_column megring_column
    load megring_column
    foreach n {rst vsp vsn vdd vss} {pin $n metal4 [dict get $ring $n] -0.8}
    foreach y [dict get $ring t] i [iota 15] {pin t$i metal3 [expr {[dict get $ring left] + 0.2}] $y}
    finish megring_column
    quit -noprompt
}

# CORE TOP
core
finish megring_core
quit -noprompt
