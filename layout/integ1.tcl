# First integrator layout

# auto-zero capacitor of the ring amplifier (XCCp, XCCn), um square
set autozero_cap 27.3
# coupling capacitor into the second stage (XCDp, XCDn), um square
set coupling_cap 2.5

set grid 0.005
set pitch 0.5
set row_pitch 20.0
set marks [dict create]

drc off
snap internal

# Snap to the 5 nm grid and paint in microns

proc on_grid {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc paint_box {layer x1 y1 x2 y2} {
    set x1 [on_grid $x1]; set y1 [on_grid $y1]
    set x2 [on_grid $x2]; set y2 [on_grid $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc centred {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc add_label {text layer x y} {
    centred $layer $x $y 0.1 0.1
    label $text c $layer
}

# Paint vias with their enclosures

proc via1 {x y} {
    centred metal1 $x $y 0.26 0.32
    centred metal2 $x $y 0.32 0.28
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred metal2 $x $y 0.37 0.28
    centred metal3 $x $y 0.34 0.34
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred metal3 $x $y 0.38 0.32
    centred metal4 $x $y 0.34 0.34
    centred via3 $x $y 0.32 0.32
}

proc via4 {x y} {
    centred metal4 $x $y 1.2 1.2
    centred metal5 $x $y 1.42 1.42
    centred via4 $x $y 1.18 1.18
}

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Draw the device once in its own cell and return that cell's name. The
# generators' own check is skipped, because it clamps a MIM cap at 30 um.
proc device {type args} {
    set params [dict merge [sky130::${type}_defaults] $args]
    set name ${type}_[magic::get_gencell_hash $params]
    if {[cellname list exists $name] == 0} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw $params
        property library sky130
        property gencell $type
        property parameters $params
        popstack
    }
    return $name
}

proc place {cell x y {orient 0}} {
    set x [on_grid $x]; set y [on_grid $y]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc mos {model wf l nf} {
    return [device sky130_fd_pr__$model w $wf l $l nf $nf guard 0 topc 0 botc 1]
}

proc mim {w l} {
    return [device sky130_fd_pr__cap_mim_m3_1 w $w l $l bconnect 0]
}

# Rows of devices
#
# A row holds kit devices side by side with their gates down and their tops
# level, so that drain and source stubs stay short. Every gate pad
# is brought down in metal1 to a metal2 track of its net below the row, and
# every source, drain and tap is brought up to a metal2 track above it. A link
# joins a net's track below to its track above. Items:
#   {mos model W l nf gate source drain}   W is the total width
#   {tap net}
#   {link net}
#   {space width}
#   {mark name}                            keep this x in marks
#   {well}                                 n-well from here to the next well

proc mos_pitch {l} {
    return [expr {$l + 0.29}]
}

proc build_row {items height gate_tracks drain_tracks extend} {
    global pitch
    set x 0.4
    set terminals {}
    set wells {}
    set well_start {}

    foreach item $items {
        set kind [lindex $item 0]
        switch $kind {
            mos {
                lassign $item kind model total l nf gate source drain
                set wf [expr {$total / $nf}]
                set p [mos_pitch $l]
                set span [expr {$nf * $p}]
                set centre [expr {$x + $span / 2.0 + 0.145}]
                # The generator's strips sit off centre and its gate pads lie
                # under them by a type-dependent gap, both read from its cells.
                set pmos [string match p* $model]
                set offset [expr {$pmos ? 0.18 : 0.155}]
                set gap [expr {$pmos ? 0.205 : 0.16}]
                place [mos $model $wf $l $nf] $centre [expr {$height - $wf / 2.0 - $offset}]
                for {set i 0} {$i <= $nf} {incr i} {
                    set net [expr {$i % 2 ? $drain : $source}]
                    lappend terminals [list up $net [expr {$centre + ($i - $nf / 2.0) * $p}] $height]
                }
                for {set i 0} {$i < $nf} {incr i} {
                    lappend terminals [list down $gate [expr {$centre + ($i - ($nf - 1) / 2.0) * $p}] [expr {$height - $wf - $gap}]]
                }
                set x [expr {$x + $span + 0.29 + 0.3}]
            }
            tap {
                set net [lindex $item 1]
                set centre [expr {$x + 0.3}]
                set diff [expr {$net eq "vdda" ? "nsubdiff" : "psubdiff"}]
                set contact [expr {$net eq "vdda" ? "nsubdiffcont" : "psubdiffcont"}]
                centred $diff $centre 0.4 0.4 0.6
                centred $contact $centre 0.4 0.17 0.17
                centred locali $centre 0.4 0.17 0.33
                centred viali $centre 0.4 0.17 0.17
                centred metal1 $centre 0.4 0.26 0.35
                lappend terminals [list up $net $centre 0.3]
                set x [expr {$x + 0.6 + 0.3}]
            }
            link {
                set centre [expr {$x + 0.13}]
                lappend terminals [list link [lindex $item 1] $centre 0]
                set x [expr {$x + 0.5}]
            }
            space {
                set x [expr {$x + [lindex $item 1]}]
            }
            mark {
                dict set ::marks [lindex $item 1] $x
            }
            well {
                if {$well_start eq ""} {
                    set well_start $x
                } else {
                    lappend wells [list $well_start $x]
                    set well_start {}
                }
            }
        }
    }
    set width [expr {$x + 0.4}]

    # Cover the p devices with n-well
    foreach well $wells {
        lassign $well x1 x2
        paint_box nwell [expr {$x1 - 0.2}] -0.7 [expr {$x2 - 0.1}] [expr {$height + 0.8}]
    }

    # Bring every terminal to its track
    set low {}
    set high {}
    foreach terminal $terminals {
        lassign $terminal side net tx ty
        if {$side eq "up" || $side eq "link"} {
            set track [expr {$height + 1.0 + $pitch * [dict get $drain_tracks $net]}]
            set from [expr {$side eq "link" ? -1.0 - $pitch * [dict get $gate_tracks $net] : $ty - 0.1}]
            wire metal1 0.26 $tx $from $tx $track
            via1 $tx $track
            dict lappend high $net $tx
        }
        if {$side eq "down" || $side eq "link"} {
            set track [expr {-1.0 - $pitch * [dict get $gate_tracks $net]}]
            set from [expr {$side eq "link" ? $track : $ty - 0.15}]
            wire metal1 0.26 $tx $from $tx $track
            via1 $tx $track
            dict lappend low $net $tx
        }
    }

    # Draw the tracks, whole width for nets that pass through
    foreach {side tracks used} [list down $gate_tracks $low up $drain_tracks $high] {
        dict for {net index} $tracks {
            if {$side eq "down"} {
                set y [expr {-1.0 - $pitch * $index}]
            } else {
                set y [expr {$height + 1.0 + $pitch * $index}]
            }
            set mode [expr {[dict exists $extend $net] ? [dict get $extend $net] : ""}]
            set xs [expr {[dict exists $used $net] ? [dict get $used $net] : {}}]
            if {$mode eq "" && $xs eq ""} continue
            set x1 [expr {$mode in {both left} ? 0 : [tcl::mathfunc::min {*}$xs]}]
            set x2 [expr {$mode in {both right} ? $width : [tcl::mathfunc::max {*}$xs]}]
            wire metal2 0.28 $x1 $y $x2 $y
        }
    }
    return $width
}

# DAC unit slice
#
# One slice holds one unit's 12-transistor reference-switch driver, both
# input switches and all four reference switches. Three slices sit side by
# side in a row, so that each slice's outputs have their own tracks through
# the slices to its right, and each select line its own track through the
# slices to its left.

set slice_height 3.5

set slice_gate_tracks {ua 0 ub 1 uc 2 ud 3 sel0 4 sel1 5 sel2 6 ph1 7 ph1_b 8 ph3 9 ph3_b 10}
set slice_drain_tracks {ua 0 ub 1 uc 2 ud 3 ma 4 mc 5 vssa 6 vdda 7 vinp 8 vinn 9 vrefp 10 vrefn 11
    bp0 12 bn0 13 bp1 14 bn1 15 bp2 16 bn2 17}

proc slice_items {column} {
    set sel sel$column
    set bp bp$column
    set bn bn$column
    return [list \
        {link ua} {link ub} {link uc} {link ud} {space 0.3} \
        {tap vssa} \
        [list mos nfet_01v8 0.84 0.15 1 ph3 ua ma] \
        [list mos nfet_01v8 0.84 0.15 1 $sel ma vssa] \
        [list mos nfet_01v8 0.42 0.15 1 ua ub vssa] \
        [list mos nfet_01v8 0.42 0.15 1 ph3_b uc vssa] \
        [list mos nfet_01v8 0.42 0.15 1 $sel uc vssa] \
        [list mos nfet_01v8 0.42 0.15 1 uc ud vssa] \
        {tap vssa} \
        [list mos nfet_01v8_lvt 3.5 0.15 1 ph1 $bp vinp] \
        [list mos nfet_01v8_lvt 1 0.15 1 uc $bp vrefn] \
        [list mos nfet_01v8_lvt 1 0.15 1 ub $bn vrefn] \
        [list mos nfet_01v8_lvt 3.5 0.15 1 ph1 $bn vinn] \
        {tap vssa} {space 1.0} {well} \
        {tap vdda} \
        [list mos pfet_01v8 0.84 0.15 1 ph3 ua vdda] \
        [list mos pfet_01v8 0.84 0.15 1 $sel ua vdda] \
        [list mos pfet_01v8 0.84 0.15 1 ua ub vdda] \
        [list mos pfet_01v8 1.68 0.15 1 ph3_b mc vdda] \
        [list mos pfet_01v8 1.68 0.15 1 $sel uc mc] \
        [list mos pfet_01v8 0.84 0.15 1 uc ud vdda] \
        {tap vdda} \
        [list mos pfet_01v8_lvt 12 0.35 4 ph1_b $bp vinp] \
        [list mos pfet_01v8_lvt 2 0.35 1 ua $bp vrefp] \
        [list mos pfet_01v8_lvt 2 0.35 1 ud $bn vrefp] \
        [list mos pfet_01v8_lvt 12 0.35 4 ph1_b $bn vinn] \
        {tap vdda} {well}]
}

proc build_slice {column} {
    global slice_height slice_gate_tracks slice_drain_tracks
    set extend {ph1 both ph1_b both ph3 both ph3_b both vssa both vdda both vinp both vinn both vrefp both vrefn both}
    for {set c 0} {$c < 3} {incr c} {
        if {$c < $column} {
            dict set extend bp$c both
            dict set extend bn$c both
        } elseif {$c == $column} {
            dict set extend bp$c right
            dict set extend bn$c right
            dict set extend sel$c left
        } else {
            dict set extend sel$c both
        }
    }
    load slice$column -silent
    set width [build_row [slice_items $column] $slice_height $slice_gate_tracks $slice_drain_tracks $extend]
    return $width
}

# Unit array
#
# Core columns 0 to 12, each holding one group on all five rows, with column
# 6 and a ring of dummy units around them. The column sums of every group are
# 18, so Cs1 and Ci1 of both sides share the centre column as centroid.
# Groups are named by their top plates: tp and tn hold Cs1, sp and sn Ci1.
# A column's top plates join on a metal4 strap in the gap to its left,
# because the kit's cell carries the bottom plate on a metal4 strip at its
# right.

set unit_size 8.2
set column_pitch 12.0
set groups {tp tn sp sn sn tn dummy sp tp sp tp sn tn}
set plate_offset 4.7
set strap_offset -5.1
set ring_offset 4.9

proc unit_centre_y {row} {
    global row_pitch slice_height pitch
    return [expr {$row * $row_pitch + $slice_height + 1.0 + $pitch * 14.5}]
}

proc track_y {row index} {
    global row_pitch slice_height pitch
    return [expr {$row * $row_pitch + $slice_height + 1.0 + $pitch * $index}]
}

proc column_x {grid_column} {
    global column_pitch
    return [expr {5.5 + $grid_column * $column_pitch}]
}

# Short a dummy's plates and take it up to the metal5 ring. The kit's cell
# already brings the bottom plate up to a metal4 strip on its right.
proc dummy_unit {x y} {
    global ring_offset
    wire metal4 1.2 [expr {$x + 3.5}] $y [expr {$x + $ring_offset}] $y
    via4 [expr {$x + $ring_offset}] $y
}

proc build_array {} {
    global groups unit_size plate_offset strap_offset ring_offset row_pitch
    load unit_array -silent
    set cap [mim $unit_size $unit_size]
    set width [expr {[column_x 14] + 5.5}]
    set bottom_row [unit_centre_y -1]
    set top_row [unit_centre_y 5]
    set bus_y [dict create tp [expr {$top_row + 7.0}] sp [expr {$top_row + 10.6}] \
        tn [expr {$bottom_row - 7.0}] sn [expr {$bottom_row - 10.6}]]
    set count [dict create tp 0 tn 0 sp 0 sn 0]

    # Place the active units and wire their plates
    for {set core 0} {$core < 13} {incr core} {
        set group [lindex $groups $core]
        if {$group eq "dummy"} continue
        set x [column_x [expr {$core + 1}]]
        set index [dict get $count $group]
        for {set row 0} {$row < 5} {incr row} {
            set y [unit_centre_y $row]
            place $cap [expr {$x + 0.73}] $y
            switch $group {
                tp { set track [expr {12 + 2 * ($index % 3)}] }
                tn { set track [expr {13 + 2 * ($index % 3)}] }
                sp { set track 7 }
                sn { set track 11 }
            }
            set ty [track_y $row $track]
            via2 [expr {$x + $plate_offset}] $ty
            if {$group in {tp tn}} {
                wire metal2 0.28 0 $ty [expr {$x + $plate_offset}] $ty
            } else {
                wire metal2 0.28 [expr {$x + $plate_offset}] $ty $width $ty
            }
            wire metal4 0.8 [expr {$x - 3.5}] $y [expr {$x + $strap_offset}] $y
        }
        if {$group in {tp tn}} {
            dict incr count $group
        }

        # Run the column strap to its bus
        set strap_x [expr {$x + $strap_offset}]
        set end [dict get $bus_y $group]
        set from [expr {$group in {tp sp} ? [unit_centre_y 0] : [unit_centre_y 4]}]
        wire metal4 0.6 $strap_x $from $strap_x $end
        via4 $strap_x $end
    }

    # Place the dummy ring and centre column
    for {set column 0} {$column < 15} {incr column} {
        set x [column_x $column]
        for {set row -1} {$row <= 5} {incr row} {
            set dummy [expr {$row < 0 || $row > 4 || $column in {0 7 14}}]
            if {!$dummy} continue
            set y [unit_centre_y $row]
            place $cap [expr {$x + 0.73}] $y
            dummy_unit $x $y
        }
    }

    # Join the dummies on a metal5 ring
    set left [expr {[column_x 0] + $ring_offset}]
    set right [expr {[column_x 14] + $ring_offset}]
    foreach y [list $bottom_row $top_row] {
        wire metal5 1.6 $left $y $right $y
    }
    foreach column {0 7 14} {
        set x [expr {[column_x $column] + $ring_offset}]
        wire metal5 1.6 $x $bottom_row $x $top_row
    }

    # Draw the top-plate buses
    dict for {net y} $bus_y {
        wire metal5 2.0 [expr {[column_x 1] + $strap_offset}] $y $width $y
    }
    return $width
}

# Amplifier rows
#
# One row a side holds the top-plate and reset switches and one half of the
# ring amplifier. The n row is the p row mirrored about the array's axis.
# Every device is folded to 2 um fingers at most, which keeps the row low and
# the amplifier's drain and gate stubs short.

set amp_height 2.0
set deadzone_length 13

# The ring amplifier's high-impedance nets sit nearest the row with a free
# track between them, and the second stage's input dp apart from its outputs,
# because a femtofarad from bnp, bpp or mp to dp is multiplied by that
# stage's gain. A vssa track shields the first-stage gate g from the second
# stage's outputs, because a femtofarad between them closes a positive loop
# around both stages, and the sense plate c runs between vdda and vcm, away
# from the amplifier's nets.
proc amp_gate_tracks {s} {
    return [list d$s 0 g$s 2 vssa 4 bn$s 6 bp$s 8 m$s 10 ph2 12 ph2_b 13 \
        ph1e 14 ph1e_b 15 ph3 16 ph3_b 17 irst 18 irst_b 19 ph1 20 ph1_b 21 c$s 23]
}

proc amp_drain_tracks {s} {
    return [list d$s 0 a$s 2 g$s 4 vssa 6 bn$s 8 bp$s 10 m$s 12 f$s 14 h$s 15 \
        fl$s 16 hl$s 17 x1$s 19 vdda 20 c$s 21 vcm 22 s$s 23 t$s 24]
}

proc amp_items {s} {
    set t t$s; set sn s$s; set x x1$s
    set a a$s; set g g$s; set d d$s; set bn bn$s; set bp bp$s
    set m m$s; set f f$s; set h h$s; set c c$s; set fl fl$s; set hl hl$s
    return [list \
        {space 0.3} {tap vssa} {link vssa} \
        {*}[lrepeat 8 [list mos nfet_01v8_lvt 2 0.15 1 ph1e $t vcm]] \
        {*}[lrepeat 4 [list mos nfet_01v8_lvt 2 0.15 1 ph3 $t $sn]] \
        [list mos nfet_01v8_lvt 1 0.15 1 irst $sn $x] \
        {tap vssa} {space 1.0} {well} \
        {tap vdda} \
        [list mos pfet_01v8_lvt 60 0.35 30 ph1e_b $t vcm] \
        {tap vdda} \
        [list mos pfet_01v8_lvt 30 0.35 15 ph3_b $t $sn] \
        [list mos pfet_01v8_lvt 2 0.35 1 irst_b $sn $x] \
        {tap vdda} {well} {space 1.5} \
        {tap vssa} \
        [list mos nfet_01v8_lvt 2 0.15 1 ph2 $sn vcm] \
        [list mos nfet_01v8_lvt 0.42 0.15 1 ph2 $c vcm] \
        [list mos nfet_01v8_lvt 1.5 0.15 1 ph2_b $c $x] \
        [list mos nfet_01v8 2 0.15 1 ph2_b $f vssa] \
        [list mos nfet_01v8 0.42 0.15 1 ph3 $fl vssa] \
        [list mos nfet_01v8 0.42 8 1 ph1 $fl vssa] \
        [list mos nfet_01v8_lvt 0.42 1.2 1 $bn $x $fl] \
        [list mos nfet_01v8 0.42 0.3 1 $bn $x $f] \
        [list mos nfet_01v8_lvt 0.42 0.35 1 $d $bn vssa] \
        [list mos nfet_01v8_lvt 0.42 0.15 1 ph2 $d $m] \
        [list mos nfet_01v8_lvt 2 0.35 1 $g $a vssa] \
        [list mos nfet_01v8_lvt 0.42 0.15 1 ph2 $g $a] \
        {tap vssa} {mark core} \
        [list link $bn] [list link $bp] {mark divider} {space 3.4} [list link $c] {space 0.8} \
        [list link $g] {space 0.8} [list link $d] \
        {space 0.6} {well} {tap vdda} \
        [list mos pfet_01v8_lvt 0.42 0.35 1 ph2_b $g $a] \
        [list mos pfet_01v8_lvt 2 0.35 1 $g $a vdda] \
        [list mos pfet_01v8_lvt 0.42 0.35 1 ph2_b $d $m] \
        [list mos pfet_01v8_lvt 0.84 0.35 1 $d $bp vdda] \
        [list mos pfet_01v8 0.6 0.3 1 $bp $x $h] \
        [list mos pfet_01v8_lvt 0.42 1.2 1 $bp $x $hl] \
        [list mos pfet_01v8 0.42 0.15 1 ph3_b $hl vdda] \
        [list mos pfet_01v8 0.42 8 1 ph1_b $hl vdda] \
        {*}[lrepeat 2 [list mos pfet_01v8 2 0.15 1 ph2 $h vdda]] \
        [list mos pfet_01v8_lvt 2 0.35 1 ph2 $c $x] \
        [list mos pfet_01v8_lvt 0.42 0.35 1 ph2_b $c vcm] \
        [list mos pfet_01v8_lvt 4 0.35 2 ph2_b $sn vcm] \
        {tap vdda} {well} {space 30.0}]
}

# Bring a MIM plate to a metal2 track below the cap (above it when the
# track is higher). Bottom plates leave on metal3 from the right margin, top
# plates on metal4 and then metal3 from under the cap.
proc plate_to_track {cx cy w l plate track {reach {}}} {
    set up [expr {$track > $cy}]
    set edge [expr {$up ? $cy + $l / 2.0 : $cy - $l / 2.0}]
    set sign [expr {$up ? 1 : -1}]
    if {$plate eq "bottom"} {
        set x [expr {$cx + $w / 2.0 + 0.55}]
        wire metal3 0.34 $x $cy $x $track
    } else {
        set x [expr {$cx - $w / 2.0 + 1.0}]
        set turn [expr {$edge + $sign * 1.8}]
        wire metal4 0.4 $x [expr {$edge - $sign * 0.6}] $x $turn
        via3 $x $turn
        wire metal3 0.34 $x $turn $x $track
    }
    via2 $x $track
    if {$reach ne ""} {
        lassign $reach from to
        wire metal2 0.28 [expr {min($x, $from)}] $track [expr {max($x, $to)}] $track
    }
}

proc cap_at {cx cy w l} {
    place [mim $w $l] [expr {$cx + 0.73}] $cy
}

proc build_amp_row {s} {
    global amp_height pitch autozero_cap coupling_cap marks deadzone_length
    set extend [list ph1 right ph1_b right ph1e right ph1e_b right ph3 right ph3_b right irst right irst_b right \
        ph2 right ph2_b right vssa both vdda both vcm both t$s left s$s left x1$s both]
    load amp_$s -silent
    set width [build_row [amp_items $s] $amp_height [amp_gate_tracks $s] [amp_drain_tracks $s] $extend]
    set core [dict get $marks core]

    # Place the caps over the drain tracks, the amplifier's own next to its core
    set tracks [amp_drain_tracks $s]
    set base [expr {$amp_height + 1.0 + $pitch * 27}]
    set places [list \
        $autozero_cap [expr {$core - 0.55 - $autozero_cap / 2.0}] s$s g$s \
        $coupling_cap [expr {$core + 4.0}] d$s a$s \
        31.6 [expr {$width - 17.0}] x1$s vssa]
    foreach {w cx top bottom} $places {
        set cy [expr {$base + $w / 2.0 + 0.3}]
        cap_at $cx $cy $w $w
        foreach {plate net} [list top $top bottom $bottom] {
            set y [expr {$amp_height + 1.0 + $pitch * [dict get $tracks $net]}]
            plate_to_track $cx $cy $w $w $plate $y [list $core [expr {$core + 3.0}]]
        }
    }

    # Stand the dead-zone resistors beside the coupling capacitor, away from
    # the auto-zero capacitor's plate on g. Each is flattened into the row,
    # because Magic leaves the RPM implant out of the GDS when the resistor is
    # a subcell.
    set slot [expr {[dict get $marks divider] + 4.6}]
    set centre [expr {$base + $deadzone_length / 2.0 + 2.5}]
    set end [expr {$deadzone_length / 2.0 + 1.0}]
    foreach {low high} [list bn$s m$s m$s bp$s] {
        set instance [place [device sky130_fd_pr__res_high_po_0p35 l $deadzone_length guard 0] $slot $centre]
        select cell $instance
        flatten -doinplace
        select clear
        set top [expr {$centre + $end}]
        set bottom [expr {$centre - $end}]
        foreach {x y net} [list $slot $bottom $low [expr {$slot + 0.6}] $top $high] {
            set track [expr {$amp_height + 1.0 + $pitch * [dict get $tracks $net]}]
            wire metal1 0.26 $slot $y $x $y
            wire metal1 0.26 $x $y $x $track
            via1 $x $track
            wire metal2 0.28 $core $track $x $track
        }
        set slot [expr {$slot + 1.2}]
    }
    return $width
}

# Top cell

# Build the subcells
set slice_width [build_slice 0]
build_slice 1
build_slice 2
set array_width [build_array]
set amp_width [build_amp_row p]
build_amp_row n

# Lay the blocks out in the signal's direction
load integ1 -silent
set slices_right [expr {3 * $slice_width}]
set array_x [expr {$slices_right + 3.0}]
set array_right [expr {$array_x + $array_width}]
set amp_x [expr {$array_right + 7.0}]
set amp_right [expr {$amp_x + $amp_width}]
set axis [unit_centre_y 2]
set p_base [expr {$axis + 18.0}]
set n_base [expr {$axis - 18.0}]

# Place the slices, the array and both amplifier rows
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        place slice$column [expr {$column * $slice_width}] [expr {$row * $row_pitch}]
    }
}
place unit_array $array_x 0
place amp_p $amp_x $p_base
place amp_n $amp_x $n_base v

proc slice_track {row side index} {
    global row_pitch slice_height pitch
    if {$side eq "gate"} {
        return [expr {$row * $row_pitch - 1.0 - $pitch * $index}]
    }
    return [expr {$row * $row_pitch + $slice_height + 1.0 + $pitch * $index}]
}

proc amp_track {s side index} {
    global p_base n_base amp_height pitch
    set offset [expr {$side eq "gate" ? -1.0 - $pitch * $index : $amp_height + 1.0 + $pitch * $index}]
    return [expr {$s eq "p" ? $p_base + $offset : $n_base - $offset}]
}

# Run the unit outputs straight into the array rows
for {set row 0} {$row < 5} {incr row} {
    for {set index 12} {$index < 18} {incr index} {
        set y [slice_track $row drain $index]
        wire metal2 0.28 $slices_right $y $array_x $y
    }
}

# Bring supplies, references and phases to the slices from the left. Of the
# lines over the array, the supplies run nearest the top-plate buses, so that
# ph3 and ph3_b keep 12 um from them. At 4 um they coupled 1 fF into sp alone.
set top_lines {vssa 0 vdda 1 ph3 3 ph3_b 4 ph1 5 ph1_b 6}
set top_base [expr {[unit_centre_y 5] + 20.0}]
set left_buses {ph1 gate ph1_b gate ph3 gate ph3_b gate vssa drain vdda drain vinp drain vinn drain vrefp drain vrefn drain}
set bus_x -1.0
foreach {net side} $left_buses {
    set tracks [expr {$side eq "gate" ? $slice_gate_tracks : $slice_drain_tracks}]
    set ys {}
    for {set row 0} {$row < 5} {incr row} {
        set y [slice_track $row $side [dict get $tracks $net]]
        wire metal2 0.28 $bus_x $y 0 $y
        via2 $bus_x $y
        lappend ys $y
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {[dict exists $top_lines $net]} {
        set high [expr {$top_base + [dict get $top_lines $net]}]
        via3 $bus_x $high
    }
    wire metal3 0.34 $bus_x $low $bus_x $high
    add_label $net metal3 $bus_x [lindex $ys 2]
    dict set line_start $net $bus_x
    set bus_x [expr {$bus_x - 1.0}]
}

# Label the select lines at the left edge
set sel_x [expr {$bus_x - 0.5}]
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set y [slice_track $row gate [expr {4 + $column}]]
        wire metal2 0.28 $sel_x $y 0 $y
        add_label sel[expr {3 * $row + $column}] metal2 [expr {$sel_x + 0.2}] $y
    }
}

# Join the integrating caps' bottom plates to the amplifier outputs
set x1_bus [dict create p [expr {$array_right + 1.0}] n [expr {$array_right + 2.0}]]
foreach {s index} {p 7 n 11} {
    set x [dict get $x1_bus $s]
    set ys {}
    for {set row 0} {$row < 5} {incr row} {
        set y [slice_track $row drain $index]
        wire metal2 0.28 $array_right $y $x $y
        via2 $x $y
        lappend ys $y
    }
    set y [amp_track $s drain [dict get [amp_drain_tracks $s] x1$s]]
    wire metal2 0.28 $x $y $amp_x $y
    via2 $x $y
    lappend ys $y
    wire metal3 0.34 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    add_label x1$s metal3 $x [lindex $ys 2]
}

# Drop the top plates from the array's metal5 buses to the switches
set top_y [unit_centre_y 5]
set bottom_y [unit_centre_y -1]
set plate_x [dict create t [expr {$array_right + 3.5}] s [expr {$array_right + 5.0}]]
foreach {s bus} [list p [expr {$top_y + 7.0}] p [expr {$top_y + 10.6}] n [expr {$bottom_y - 7.0}] n [expr {$bottom_y - 10.6}]] {
    set plate [expr {$bus == $top_y + 7.0 || $bus == $bottom_y - 7.0 ? "t" : "s"}]
    set x [dict get $plate_x $plate]
    set y [amp_track $s drain [dict get [amp_drain_tracks $s] $plate$s]]
    wire metal5 2.0 $array_right $bus [expr {$x + 0.6}] $bus
    via4 $x $bus
    set turn [expr {$s eq "p" ? $bus - 1.5 : $bus + 1.5}]
    wire metal4 0.6 $x $bus $x $turn
    via3 $x $turn
    wire metal3 0.34 $x $turn $x $y
    via2 $x $y
    wire metal2 0.28 $x $y $amp_x $y
}

# Join the phases of the two amplifier rows
set x [expr {$amp_right + 1.0}]
foreach net {ph1 ph1_b ph1e ph1e_b ph3 ph3_b irst irst_b ph2 ph2_b} {
    set index [dict get [amp_gate_tracks p] $net]
    set yp [amp_track p gate $index]
    set yn [amp_track n gate $index]
    foreach y [list $yp $yn] {
        wire metal2 0.28 $amp_right $y $x $y
        via1 $x $y
    }
    wire metal1 0.26 $x $yn $x $yp
    add_label $net metal1 $x $axis
    dict set gate_x $net $x
    set x [expr {$x + 0.6}]
}

# Join supplies and phases of the two rows to the lines from the left
set x [expr {$x + 1.0}]
foreach net {vssa vdda vcm ph3 ph3_b ph1 ph1_b} {
    if {$net in {ph3 ph3_b ph1 ph1_b}} {
        set y [amp_track p gate [dict get [amp_gate_tracks p] $net]]
        wire metal2 0.28 [dict get $gate_x $net] $y $x $y
        via2 $x $y
        set ys [list $y]
    } else {
        set index [dict get [amp_drain_tracks p] $net]
        set ys {}
        foreach s {p n} {
            set y [amp_track $s drain $index]
            wire metal2 0.28 $amp_right $y $x $y
            via2 $x $y
            lappend ys $y
        }
    }
    set high [tcl::mathfunc::max {*}$ys]
    if {[dict exists $top_lines $net]} {
        set high [expr {$top_base + [dict get $top_lines $net]}]
        via3 $x $high
        wire metal4 0.6 [dict get $line_start $net] $high $x $high
    }
    wire metal3 0.34 $x [tcl::mathfunc::min {*}$ys] $x $high
    set x [expr {$x + 1.0}]
}

# Feed vcm from the dummy ring along the axis, so that the line passes the
# p and n sides alike
set x [expr {$array_right + 6.3}]
set ring_x [expr {$array_x + [column_x 14] + $ring_offset}]
wire metal5 1.6 $ring_x $axis $x $axis
via4 $x $axis
via3 $x $axis
add_label vcm metal5 $x $axis
set index [dict get [amp_drain_tracks p] vcm]
set ys [list $axis]
foreach s {p n} {
    set y [amp_track $s drain $index]
    wire metal2 0.28 $x $y $amp_x $y
    via2 $x $y
    lappend ys $y
}
wire metal3 0.34 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]

# Place the common-mode feedback caps on the axis
set feedback_size 5.5
set x [expr {$amp_x + [dict get $marks core] - 12.75}]
foreach {top bottom} {cp gp cp gn cn gp cn gn} {
    cap_at $x $axis $feedback_size $feedback_size
    foreach {plate net} [list top $top bottom $bottom] {
        set s [string index $net 1]
        set y [amp_track $s gate [dict get [amp_gate_tracks $s] [string index $net 0]$s]]
        set core [expr {$amp_x + [dict get $marks core]}]
        plate_to_track $x $axis $feedback_size $feedback_size $plate $y [list $core [expr {$core + 4.5}]]
    }
    set x [expr {$x + 9.5}]
}

# Write the GDS
gds write build/layout/integ1.gds
quit -noprompt
