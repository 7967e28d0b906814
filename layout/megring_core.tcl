# SIZES
# Device sizes follow the leaf schematics; w is per finger, l and spacing in um.
set mir_r_w 20.0                ;# mirror degeneration rppd
set mir_r_l 12.81
set if_w 10.0                   ;# mirror source IF
set if_l 1.0
set if_fingers 147
set cas_w 10.0                  ;# mirror cascode
set cas_l 0.5
set cas_fingers 40
set rb_r_w 2.0                  ;# ring-bias rppd
set rb_r_l 2.0
set md_w 6.25                   ;# ring-bias diode stack, 4 fingers a device
set md_l 1.0
set md_nf 4
set mm_w 8.75                   ;# vsn branch stack
set mm_l 1.0
set mp_w 12.0                   ;# vsp branch stack, 2 fingers a device
set mp_l 0.5
set mp_nf 2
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
set mst_w 1.0                   ;# start device
set mst_l 0.13
set tp1_w 0.5                   ;# tap buffer
set tp1_l 0.5
set tn1_w 0.3
set tn1_l 0.5
set tp2_w 1.0
set tp2_l 0.13
set tn2_w 0.5
set tn2_l 0.13

# DRAWING HELPERS
set top [expr {[info exists env(MEGRING_TOP)] ? $env(MEGRING_TOP) : "megring_core"}]
set outdir [expr {[info exists env(MEGRING_OUT)] ? $env(MEGRING_OUT) : "build/layout"}]
file mkdir $outdir
cd $outdir
# Cells are drawn afresh each run, so no old view may be read back.
foreach view [glob -nocomplain *.mag *.ext] {file delete $view}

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
proc place {cell x y {instance ""}} {
    box values $x $y $x $y
    getcell $cell child 0 0
    if {$instance ne ""} {identify $instance}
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
}

# Taps under a rail: ptap in the substrate or ntap in the well.
proc tap_strip {kind x0 x1 y0 y1} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x0 $y0 $x1 $y1
    rect $cont [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# STAGE WITH ITS TAP
# PMOS sit bottom-aligned under vdd with their gate contacts below, NMOS top-aligned over vss with
# theirs above, and M3 tracks run across three bands: N drains, gates, P drains.
set track 0.7
set wire 0.3

proc unit_cell {} {
    global track wire
    foreach v {msp_w msp_l msp_nf sp_w sp_l sp_nf sn_w sn_l msn_w msn_l msn_nf mst_w mst_l
               tp1_w tp1_l tn1_w tn1_l tp2_w tp2_l tn2_w tn2_l} {global $v}
    load megring_unit

    set dmsp [device sg13_lv_pmos $msp_w $msp_l $msp_nf bottom]
    set dsp [device sg13_lv_pmos $sp_w $sp_l $sp_nf bottom]
    set dmst [device sg13_lv_pmos $mst_w $mst_l 1 bottom]
    set dtp1 [device sg13_lv_pmos $tp1_w $tp1_l 1 bottom]
    set dtp2 [device sg13_lv_pmos $tp2_w $tp2_l 1 bottom]
    set dmsn [device sg13_lv_nmos $msn_w $msn_l $msn_nf top]
    set dsn [device sg13_lv_nmos $sn_w $sn_l 1 top]
    set dtn1 [device sg13_lv_nmos $tn1_w $tn1_l 1 top]
    set dtn2 [device sg13_lv_nmos $tn2_w $tn2_l 1 top]

    # rows of tracks, from the bottom
    set nt {t mid nn out}
    set gt {vsn in out mid rst vsp}
    set pt {np out mid t}
    set y 1.5
    foreach n $nt {set ny($n) $y; set y [expr {$y + $track}]}
    set ntop [expr {$y + 1.2}]
    set y [expr {$ntop + 1.0}]
    foreach n $gt {set gy($n) $y; set y [expr {$y + $track}]}
    set pbot [expr {$y + 0.7}]
    set y [expr {$pbot + 0.6}]
    foreach n $pt {set py($n) $y; set y [expr {$y + $track}]}
    set ptop $pbot
    foreach d [list $dmsp $dsp $dmst $dtp1 $dtp2] {
        set h [expr {[lindex [dict get $::geometry($d) columns] 0 3] - [lindex [dict get $::geometry($d) columns] 0 1]}]
        set ptop [expr {max($ptop, $pbot + $h)}]
    }
    set vdd0 [expr {max($y, $ptop + 0.8)}]
    set height [expr {$vdd0 + 0.8}]

    # Devices are placed by their contact edge: N tops at ntop, P bottoms at pbot.
    set x 1.2
    set p(msp) [place_edge $dmsp [expr {$x + [span $dmsp] / 2.0}] $pbot bottom]
    set p(msn) [place_edge $dmsn [expr {$x + [span $dmsn] / 2.0}] $ntop top]
    set x [expr {$x + max([span $dmsp], [span $dmsn]) + 1.6}]
    set p(sp) [place_edge $dsp [expr {$x + [span $dsp] / 2.0}] $pbot bottom]
    set p(sn) [place_edge $dsn [lindex [dict get $p(sp) gates] 0 0] $ntop top]
    set x [expr {$x + [span $dsp] + 1.3}]
    set p(mst) [place_edge $dmst $x $pbot bottom]
    set x [expr {$x + 1.3}]
    set link(out) $x
    set link(mid) [expr {$x + $track}]
    set link(t) [expr {$x + 2 * $track}]
    set x [expr {$x + 2 * $track + 1.3}]
    set p(tp1) [place_edge $dtp1 $x $pbot bottom]
    set p(tn1) [place_edge $dtn1 $x $ntop top]
    set x [expr {$x + 1.6}]
    set p(tp2) [place_edge $dtp2 $x $pbot bottom]
    set p(tn2) [place_edge $dtn2 $x $ntop top]
    set width [expr {$x + 1.5}]

    # rails and their taps
    hwire metal1 0 $width 0.4 0.8
    tap_strip p 0.3 [expr {$width - 0.3}] 0.15 0.65
    hwire metal1 0 $width [expr {$vdd0 + 0.4}] 0.8
    tap_strip n 0.3 [expr {$width - 0.3}] [expr {$vdd0 + 0.15}] [expr {$vdd0 + 0.65}]
    rect nwell 0 [expr {$pbot - 0.9}] $width [expr {$height + 0.1}]

    # tracks
    foreach n $nt {hwire metal3 0.6 [expr {$width - 0.6}] $ny($n) $wire}
    foreach n $gt {hwire metal3 0 [expr {$width - 0.6}] $gy($n) $wire}
    foreach n $pt {hwire metal3 0 [expr {$width - 0.6}] $py($n) $wire}
    hwire metal3 0.6 $width $py(t) $wire

    # vsp starve: drains np, sources vdd
    foreach c [dict get $p(msp) columns] i [iota [llength [dict get $p(msp) columns]]] {
        if {$i % 2 == 0} {column_to $c $py(np)} else {column_rail $c [expr {$vdd0 + 0.4}]}
    }
    foreach g [dict get $p(msp) gates] {gate_to $g $gy(vsp)}

    # inverter PMOS: drains out, source np
    foreach c [dict get $p(sp) columns] i [iota [llength [dict get $p(sp) columns]]] {
        if {$i % 2 == 0} {column_to $c $py(out)} else {column_to $c $py(np)}
    }
    foreach g [dict get $p(sp) gates] {gate_to $g $gy(in)}

    # start device: drain out, source vdd
    column_to [lindex [dict get $p(mst) columns] 0] $py(out)
    column_rail [lindex [dict get $p(mst) columns] 1] [expr {$vdd0 + 0.4}]
    gate_to [lindex [dict get $p(mst) gates] 0] $gy(rst)

    # inverter NMOS: drain out, source nn
    column_to [lindex [dict get $p(sn) columns] 0] $ny(out)
    column_to [lindex [dict get $p(sn) columns] 1] $ny(nn)
    gate_to [lindex [dict get $p(sn) gates] 0] $gy(in)

    # vsn starve: drains nn, sources vss
    foreach c [dict get $p(msn) columns] i [iota [llength [dict get $p(msn) columns]]] {
        if {$i % 2 == 0} {column_to $c $ny(nn)} else {column_rail $c 0.4}
    }
    foreach g [dict get $p(msn) gates] {gate_to $g $gy(vsn)}

    # tap buffer
    column_to [lindex [dict get $p(tp1) columns] 0] $py(mid)
    column_rail [lindex [dict get $p(tp1) columns] 1] [expr {$vdd0 + 0.4}]
    column_to [lindex [dict get $p(tn1) columns] 0] $ny(mid)
    column_rail [lindex [dict get $p(tn1) columns] 1] 0.4
    gate_to [lindex [dict get $p(tp1) gates] 0] $gy(out)
    gate_to [lindex [dict get $p(tn1) gates] 0] $gy(out)
    column_to [lindex [dict get $p(tp2) columns] 0] $py(t)
    column_rail [lindex [dict get $p(tp2) columns] 1] [expr {$vdd0 + 0.4}]
    column_to [lindex [dict get $p(tn2) columns] 0] $ny(t)
    column_rail [lindex [dict get $p(tn2) columns] 1] 0.4
    gate_to [lindex [dict get $p(tp2) gates] 0] $gy(mid)
    gate_to [lindex [dict get $p(tn2) gates] 0] $gy(mid)

    # links between the bands
    foreach n {out mid t} {
        vwire metal2 $link($n) $ny($n) $py($n) 0.3
        via via2 $link($n) $ny($n)
        via via2 $link($n) $py($n)
        if {[info exists gy($n)]} {via via2 $link($n) $gy($n)}
    }

    save megring_unit
    set ::unit [dict create width $width height $height \
        in $gy(in) out $py(out) rst $gy(rst) vsp $gy(vsp) vsn $gy(vsn) t $py(t) \
        vss 0.4 vdd [expr {$vdd0 + 0.4}]]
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
    foreach n {in out rst vsp vsn} {pin $n metal3 0.2 [dict get $unit $n]}
    pin t metal3 [expr {[dict get $unit width] - 0.2}] [dict get $unit t]
    pin vdd metal1 0.2 [dict get $unit vdd]
    pin vss metal1 0.2 [dict get $unit vss]
    finish megring_unit
    quit -noprompt
}
