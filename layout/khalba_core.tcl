# ------------------------------------------------------------------------------
# khalba_core.tcl  --  drawn core: driver, sense amplifier, Cc array
# ------------------------------------------------------------------------------

# Run from the output folder:
#   CELL=khalba_driver magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc khalba_core.tcl

drc off
snap internal
set cell $::env(CELL)

# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

proc draw_khalba_driver {} {
    error "khalba_driver is not drawn yet"
}

# ------------------------------------------------------------------------------
# Sense amplifier
# ------------------------------------------------------------------------------

# One row of devices, each in its own guard ring, with a routing channel above
# it. Every terminal rises on a metal3 (metal4 for MIM top plates) stub of its
# own column to a metal2 track of its net. Coordinates are internal units of
# 5 nm.

proc sense_um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc sense_rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# via with its metal pads, centred on x y
proc sense_via {via x y} {
    switch $via {
        via1 {
            sense_rect metal1 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
            sense_rect metal2 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
            sense_rect via1   [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
        }
        via2 {
            sense_rect metal2 [expr {$x-42}] [expr {$y-42}] [expr {$x+42}] [expr {$y+42}]
            sense_rect metal3 [expr {$x-37}] [expr {$y-37}] [expr {$x+37}] [expr {$y+37}]
            sense_rect via2   [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
        }
        via3 {
            sense_rect metal3 [expr {$x-40}] [expr {$y-65}] [expr {$x+40}] [expr {$y+65}]
            sense_rect metal4 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
            sense_rect via3   [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
        }
    }
}

# Rectangles of one generated device, read back from its saved view, as a
# dict of layer and list of {x1 y1 x2 y2} in the device's own coordinates.
proc sense_shapes {def} {
    load $def
    save $def
    load $::cell
    set file [open $def.mag]
    set layer ""
    set shapes [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    return $shapes
}

proc sense_bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Place a generated device with the lower left corner of its drawn area at
# (x, 0); return the offset of its own origin, its shapes and its width.
proc sense_place {generator name x parameters} {
    global sense_top
    box $x 0 $x 0
    magic::gencell sky130::$generator $name {*}$parameters
    set def [instance list celldef $name]
    set shapes [sense_shapes $def]
    select cell $name
    lassign [box values] px1 py1 px2 py2
    select clear
    set all {}
    dict for {layer rects} $shapes {
        if {$layer ne "checkpaint"} {lappend all {*}$rects}
    }
    lassign [sense_bbox $all] x1 y1 x2 y2
    set sense_top [expr {max($sense_top, $py2)}]
    return [list [expr {$px1 - $x1}] [expr {$py1 - $y1}] $shapes [expr {$px2 - $px1}]]
}

# stub request: net, layer of the stub, x, y of its foot
proc sense_stub {net layer x y} {
    global sense_stubs
    lappend sense_stubs [list $net $layer $x $y]
}

# MOSFET with source and drain bars on metal2 and its gate strapped on top.
# Returns the x at which the next device may start.
proc sense_mos {name model wtotal l nf x drain gate source body} {
    set w [expr {$wtotal / double($nf)}]
    set parameters [list w $w l $l nf $nf topc 1 botc 0 guard 1 \
        viagt 100 full_metal 1]
    lassign [sense_place $model $name $x $parameters] ox oy shapes width

    # diffusion contacts give the finger strips, left to right
    set strips {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $shapes $layer]} {
            foreach r [dict get $shapes $layer] {lappend strips $r}
        }
    }
    set strips [lsort -integer -index 0 $strips]
    lassign [sense_bbox $strips] sx1 sy1 sx2 sy2
    set centre [expr {($sy1 + $sy2) / 2 + $oy}]
    set quarter [expr {($sy2 - $sy1) / 4}]
    lassign [sense_bbox [dict get $shapes metal1]] rx1 ry1 rx2 ry2
    set rx1 [expr {$rx1 + $ox}]; set rx2 [expr {$rx2 + $ox}]
    set ry2 [expr {$ry2 + $oy}]

    # source on even strips, drain on odd strips
    set ys [expr {$centre + $quarter}]
    set yd [expr {$centre - $quarter}]
    set xs [expr {$rx1 - [sense_um 0.8]}]
    set xd [expr {$rx2 + [sense_um 0.8]}]
    set index 0
    set lastsource 0
    set firstdrain 1e9
    foreach r $strips {
        set cx [expr {([lindex $r 0] + [lindex $r 2]) / 2 + $ox}]
        if {$index % 2 == 0} {
            sense_via via1 $cx $ys
            set lastsource $cx
        } else {
            sense_via via1 $cx $yd
            set firstdrain [expr {min($firstdrain, $cx)}]
        }
        incr index
    }
    sense_rect metal2 [expr {$xs - 42}] [expr {$ys - 32}] [expr {$lastsource + 32}] [expr {$ys + 32}]
    sense_rect metal2 [expr {$firstdrain - 32}] [expr {$yd - 32}] [expr {$xd + 42}] [expr {$yd + 32}]
    sense_via via2 $xs $ys
    sense_via via2 $xd $yd
    sense_stub $source metal3 $xs $ys
    sense_stub $drain metal3 $xd $yd

    # gate pads joined by one strap
    set pads {}
    foreach r [dict get $shapes polycont] {
        if {[lindex $r 1] > 0} {lappend pads $r}
    }
    lassign [sense_bbox $pads] gx1 gy1 gx2 gy2
    set gx1 [expr {$gx1 + $ox - 12}]; set gx2 [expr {$gx2 + $ox + 12}]
    set gy1 [expr {$gy1 + $oy - 6}]
    sense_rect metal1 $gx1 $gy1 $gx2 [expr {$gy1 + 64}]
    set gx [expr {($gx1 + $gx2) / 2}]
    set gy [expr {$gy1 + 32}]
    sense_rect metal1 [expr {$gx - 32}] $gy1 [expr {$gx + 32}] [expr {$gy1 + 64}]
    sense_rect metal2 [expr {$gx - 32}] $gy1 [expr {$gx + 32}] [expr {$gy1 + 64}]
    sense_rect via1   [expr {$gx - 26}] [expr {$gy - 26}] [expr {$gx + 26}] [expr {$gy + 26}]
    sense_via via2 $gx $gy
    sense_stub $gate metal3 $gx $gy

    # guard ring tab to the body net
    set tx [expr {$rx2 + [sense_um 1.6]}]
    sense_rect metal1 [expr {$rx2 - 20}] [expr {$ry2 - 100}] [expr {$tx + 20}] $ry2
    sense_via via1 $tx [expr {$ry2 - 50}]
    sense_via via2 $tx [expr {$ry2 - 50}]
    sense_stub $body metal3 $tx [expr {$ry2 - 50}]

    return [expr {$tx + 300}]
}

# Poly resistor of segments of at most 20 um in series, side by side in
# abutting guard rings and joined alternately at the top and the bottom.
proc sense_resistor {name width length x end_a end_b body} {
    set count [expr {max(2, int(ceil($length / 20.0 - 1e-6)))}]
    set segment [expr {$length / $count}]
    set generator sky130_fd_pr__res_high_po_0p35
    if {$width > 1} {set generator sky130_fd_pr__res_high_po_1p41}
    set pitch 0
    set pads {}
    for {set i 0} {$i < $count} {incr i} {
        # only the first ring carries metal1, because the rings abut
        set parameters [list w $width l $segment guard 1 viagt [expr {$i == 0 ? 100 : 0}] full_metal 1]
        set xi [expr {$x + $i * $pitch}]
        lassign [sense_place $generator ${name}_$i $xi $parameters] ox oy shapes width_units
        if {$i == 0} {
            # abut the rings: the pitch is the ring's centre-to-centre width
            set ring [sense_bbox [dict get $shapes psubdiff]]
            set pitch [expr {[lindex $ring 2] - [lindex $ring 0] - 34}]
            lassign [sense_bbox [dict get $shapes metal1]] mx1 my1 mx2 my2
            set top [expr {$my2 + $oy}]
        }
        set terminals {}
        foreach r [dict get $shapes xpolycontact] {
            lappend terminals [list [expr {([lindex $r 0] + [lindex $r 2]) / 2 + $ox}] \
                [expr {([lindex $r 1] + [lindex $r 3]) / 2 + $oy}]]
        }
        lappend pads [lsort -integer -index 1 $terminals]
    }

    # links: bottoms after even segments, tops after odd ones
    for {set i 0} {$i < $count - 1} {incr i} {
        set side [expr {$i % 2 == 0 ? 0 : 1}]
        lassign [lindex $pads $i $side] xa ya
        lassign [lindex $pads [expr {$i + 1}] $side] xb yb
        sense_rect metal1 [expr {$xa - 25}] [expr {$ya - 50}] [expr {$xb + 25}] [expr {$ya + 50}]
    }
    lassign [lindex $pads 0 1] xa ya
    set last [expr {$count - 1}]
    set side [expr {$last % 2 == 0 ? 0 : 1}]
    lassign [lindex $pads $last $side] xb yb
    foreach {net px py} [list $end_a $xa $ya $end_b $xb $yb] {
        sense_via via1 $px $py
        sense_via via2 $px $py
        sense_stub $net metal3 $px $py
    }

    # ring to the body net, between the first two segments
    set bx [expr {$xa + $pitch / 2}]
    sense_rect metal1 [expr {$bx - 32}] [expr {$top - 40}] [expr {$bx + 32}] [expr {$top + 64}]
    sense_via via1 $bx [expr {$top + 32}]
    sense_via via2 $bx [expr {$top + 32}]
    sense_stub $body metal3 $bx [expr {$top + 32}]
    return [expr {$x + $count * $pitch + [sense_um 1.5]}]
}

# MIM capacitor, top plate and bottom plate both taken up on metal4
proc sense_capacitor {name side x top bottom} {
    set parameters [list w $side l $side]
    lassign [sense_place sky130_fd_pr__cap_mim_m3_1 $name $x $parameters] ox oy shapes width
    lassign [sense_bbox [dict get $shapes mimcapcontact]] tx1 ty1 tx2 ty2
    lassign [sense_bbox [dict get $shapes via3]] bx1 by1 bx2 by2
    set xt [expr {($tx1 + $tx2) / 2 + $ox}]
    set yt [expr {($ty1 + $ty2) / 2 + $oy}]
    set xb [expr {($bx1 + $bx2) / 2 + $ox}]
    set yb [expr {($by1 + $by2) / 2 + $oy}]
    sense_stub $top metal4 $xt $yt
    sense_stub $bottom metal4 $xb $yb
    return [expr {$x + $width + [sense_um 2.0]}]
}

# Tracks of the channel and the stubs that reach them
proc sense_route {channel} {
    global sense_stubs sense_tracks
    set nets {}
    foreach stub $sense_stubs {
        set net [lindex $stub 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    set pitch [sense_um 0.8]
    set y $channel
    foreach net $nets {
        set xs {}
        foreach stub $sense_stubs {
            if {[lindex $stub 0] eq $net} {lappend xs [lindex $stub 2]}
        }
        set xs [lsort -integer $xs]
        set half 30
        if {$net eq "vdd" || $net eq "vss"} {set half 50}
        sense_rect metal2 [expr {[lindex $xs 0] - 60}] [expr {$y - $half}] \
            [expr {[lindex $xs end] + 60}] [expr {$y + $half}]
        dict set sense_tracks $net [list $y [lindex $xs 0] [lindex $xs end]]
        incr y $pitch
        if {$half > 30} {incr y [sense_um 0.2]}
    }
    foreach stub $sense_stubs {
        lassign $stub net layer x foot
        set y [lindex [dict get $sense_tracks $net] 0]
        sense_rect $layer [expr {$x - 30}] $foot [expr {$x + 30}] $y
        if {$layer eq "metal4"} {
            sense_via via3 $x $y
        }
        sense_via via2 $x $y
    }
    return $y
}

proc draw_khalba_sense {} {
    global sense_stubs sense_tracks sense_top

    # a view left by an earlier run is loaded by name, so clear it first
    select top cell
    select area
    delete
    select clear

    set sense_top 0
    set sense_stubs {}
    set sense_tracks [dict create]
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8
    set pl sky130_fd_pr__pfet_01v8_lvt
    set x 0

    # feedback network of the sp side, mirrored by the sn side around the
    # input pair so that inp and inn see the same wiring
    set x [sense_resistor xtest_p 0.35 300 $x tap_p inp vss]
    set x [sense_resistor xfeed_p 0.35 100 $x fbn tap_p vss]
    set x [sense_mos xgate_np $nl 8 0.35 2 $x tap_p test_en_b inp vss]
    set x [sense_mos xgate_pp $pl 8 0.35 2 $x tap_p test_en inp vdd]
    set x [sense_capacitor xcap_p 9.95 $x inp fbn]
    set x [sense_resistor xseries_p 1.41 4 $x sp inp vss]

    # input pair, common centroid between dummies
    set x [sense_mos xpull_p $p 1 2 1 $x inp start_b vdd vdd]
    set x [sense_mos xdummy_a $nl 8 2 1 $x vss vss vss vss]
    set x [sense_mos xinput_p_a $nl 24 2 3 $x first_p inp tail vss]
    set x [sense_mos xinput_n_a $nl 24 2 3 $x first_n inn tail vss]
    set x [sense_mos xinput_n_b $nl 24 2 3 $x first_n inn tail vss]
    set x [sense_mos xinput_p_b $nl 24 2 3 $x first_p inp tail vss]
    set x [sense_mos xdummy_b $nl 8 2 1 $x vss vss vss vss]
    set x [sense_mos xpull_n $p 1 2 1 $x inn start_b vdd vdd]

    set x [sense_resistor xseries_n 1.41 4 $x sn inn vss]
    set x [sense_capacitor xcap_n 9.95 $x inn fbp]
    set x [sense_mos xgate_pn $pl 8 0.35 2 $x tap_n test_en inn vdd]
    set x [sense_mos xgate_nn $nl 8 0.35 2 $x tap_n test_en_b inn vss]
    set x [sense_resistor xfeed_n 0.35 100 $x tap_n fbp vss]
    set x [sense_resistor xtest_n 0.35 300 $x inn tap_n vss]

    # test-mode inverter
    set x [sense_mos xinvert_n $n 1 0.5 1 $x test_en_b test_en vss vss]
    set x [sense_mos xinvert_p $pl 2 0.5 1 $x test_en_b test_en vdd vdd]

    # tail, loads and their reference
    set x [sense_mos xtail $n 16 1 4 $x tail vbn vss vss]
    set x [sense_mos xtrim $n 8 1 4 $x tail tail_gate vss vss]
    set x [sense_mos xload_p $pl 75.6 4 9 $x first_p load_gate vdd vdd]
    set x [sense_mos xload_n $pl 75.6 4 9 $x first_n load_gate vdd vdd]
    set x [sense_mos xload_diode $pl 24 4 3 $x load_gate load_gate vdd vdd]
    set x [sense_mos xload_copy $nl 16 2 2 $x load_gate vcm load_tail vss]
    set x [sense_mos xload_unit $n 4 1 1 $x load_tail vbn vss vss]

    # output stage and compensation
    set x [sense_mos xdrive_p $pl 30 0.5 6 $x outp first_p vdd vdd]
    set x [sense_mos xsink_p $n 16 1 4 $x outp vbn vss vss]
    set x [sense_resistor xzero_p 0.35 4 $x first_p zero_p vss]
    set x [sense_capacitor xmiller_p 7.27 $x zero_p outp]
    set x [sense_capacitor xmiller_n 7.27 $x zero_n outn]
    set x [sense_resistor xzero_n 0.35 4 $x first_n zero_n vss]
    set x [sense_mos xsink_n $n 16 1 4 $x outn vbn vss vss]
    set x [sense_mos xdrive_n $pl 30 0.5 6 $x outn first_n vdd vdd]

    # output common-mode sense
    set x [sense_resistor xsense_p 0.35 200 $x outp cm_sense vss]
    set x [sense_capacitor xbypass_p 6.9 $x cm_sense outp]
    set x [sense_capacitor xbypass_n 6.9 $x cm_sense outn]
    set x [sense_resistor xsense_n 0.35 200 $x outn cm_sense vss]

    # CMFB amplifier
    set x [sense_mos xcm_fold_a $pl 24 4 3 $x tail_drive load_gate vdd vdd]
    set x [sense_mos xcm_fold_b $pl 24 4 3 $x cm_ref load_gate vdd vdd]
    set x [sense_mos xcm_diode $n 2 1 1 $x tail_drive tail_drive vss vss]
    set x [sense_mos xref_diode $n 2 1 1 $x cm_ref cm_ref vss vss]
    set x [sense_mos xfast_tail_a $n 2 4 1 $x fast_a vbn vss vss]
    set x [sense_mos xfast_sense $nl 4 1 1 $x tail_drive cm_sense fast_a vss]
    set x [sense_resistor xdegenerate 0.35 120 $x fast_a fast_b vss]
    set x [sense_mos xfast_ref $nl 4 1 1 $x cm_ref vcm fast_b vss]
    set x [sense_mos xfast_tail_b $n 2 4 1 $x fast_b vbn vss vss]
    set x [sense_mos xslow_tail $n 2 1 1 $x slow_source vbn vss vss]
    set x [sense_mos xslow_sense $nl 4 1 1 $x tail_drive cm_slow slow_source vss]
    set x [sense_mos xslow_ref $nl 4 1 1 $x cm_ref vcm slow_source vss]
    set x [sense_resistor xslow_res 0.35 400 $x cm_sense cm_slow vss]
    set x [sense_capacitor xslow_cap 30 $x cm_slow vss]

    # start-up
    set x [sense_mos xstart_copy $n 1 2 1 $x start_up cm_ref vss vss]
    set x [sense_mos xstart_pull $pl 2 4 1 $x start_up load_gate vdd vdd]
    set x [sense_mos xstart_inv $n 1 1 1 $x start_b start_up vss vss]
    set x [sense_mos xstart_load $pl 1 4 1 $x start_b load_gate vdd vdd]

    # channel above the tallest device
    set last [sense_route [expr {$sense_top + [sense_um 2.0]}]]

    # ports on their tracks, at the left end
    set index 1
    foreach net {vdd vss vbn vcm test_en sp sn outp outn fbp fbn tail_drive tail_gate} {
        lassign [dict get $sense_tracks $net] y x1 x2
        box $x1 [expr {$y - 30}] [expr {$x1 + 60}] [expr {$y + 30}]
        label $net FreeSans 0.2um 0 0 0 c metal2
        port make $index
        incr index
    }
}

# ------------------------------------------------------------------------------
# Cc array
# ------------------------------------------------------------------------------

proc draw_khalba_cc_array {} {
    error "khalba_cc_array is not drawn yet"
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

load $cell -force
if {[catch {draw_$cell} message]} {
    puts stderr "khalba_core: $message"
    quit -noprompt
    exit 1
}
save $cell
gds write $cell.gds
quit -noprompt
