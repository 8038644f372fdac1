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

# Every coordinate below is in internal units of 5 nm (magscale 1 2).

proc khalba_driver_u {um} {
    return [expr {int(round($um * 200.0))}]
}

proc khalba_driver_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# square contact with its metal pads, centred on x y
proc khalba_driver_via {kind x y} {
    switch $kind {
        li  { set layers {metal1} ; set pad 30 ; set cut 17 }
        v1  { set layers {metal1 metal2} ; set pad 32 ; set cut 26 }
        v2  { set layers {metal2 metal3} ; set pad 42 ; set cut 33 }
        v3  { set layers {metal3 metal4} ; set pad 42 ; set cut 33 }
    }
    foreach layer $layers {
        khalba_driver_rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    set type [dict get {li viali v1 via1 v2 via2 v3 via3} $kind]
    khalba_driver_rect $type [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Place a transistor with its bbox corner at x y (um) and record where its
# drain and source strips end (top) and its gate pads sit (bottom).
proc khalba_driver_fet {name type w l nf x y} {
    global khalba_driver_dev
    box values [khalba_driver_u $x] [khalba_driver_u $y] [khalba_driver_u $x] [khalba_driver_u $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 \
        botc 1 topc 0 full_metal 0
    lassign [instance list abutment $name] llx lly urx ury
    set cx [expr {($llx + $urx) / 2}]
    set cy [expr {($lly + $ury) / 2}]
    set lu [khalba_driver_u $l]
    set wu [khalba_driver_u $w]
    # finger pitch, strip offset and gate-pad drop as the kit's generator
    # draws them; a new generator version must be checked against these
    set pitch [expr {$lu + 58}]
    if {[string match n* $type]} {
        set offset 31 ; set gate 55
    } else {
        set offset 36 ; set gate 64
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx - $nf * $pitch / 2 + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$cx - $nf * $pitch / 2 + $pitch / 2 + $k * $pitch}]
    }
    set bottom [expr {$cy - $wu / 2 + $offset}]
    dict set khalba_driver_dev $name [dict create strips $strips gates $gates \
        top [expr {$cy + $wu / 2 + $offset}] pad [expr {$bottom - $gate}] \
        ring [list $llx $cy] ury $ury lly $lly urx $urx]
}

# Poly resistor segment, terminals at both ends
proc khalba_driver_res {name width l x y} {
    global khalba_driver_dev
    box values [khalba_driver_u $x] [khalba_driver_u $y] [khalba_driver_u $x] [khalba_driver_u $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_$width $name l $l guard 0
    lassign [instance list abutment $name] llx lly urx ury
    set cx [expr {($llx + $urx) / 2}]
    set cy [expr {($lly + $ury) / 2}]
    set half [expr {[khalba_driver_u $l] / 2}]
    dict set khalba_driver_dev $name [dict create x $cx \
        bottom [expr {$cy - $half - 200}] top [expr {$cy + $half + 200}]]
}

# Connection point on a channel track: a metal1 stub from y0 to the track
proc khalba_driver_stub {channel net x y0 {width 46}} {
    global khalba_driver_track khalba_driver_points
    set y [dict get $khalba_driver_track $channel $net]
    set half [expr {$width / 2}]
    khalba_driver_rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y
    khalba_driver_via v1 $x $y
    dict lappend khalba_driver_points "$channel $net" $x
}

proc draw_khalba_driver {} {
    global khalba_driver_dev khalba_driver_track khalba_driver_points

    # The frame loads the cell from the .mag a previous run saved beside the
    # GDS, so that content is cleared first.
    box values -2000000 -2000000 2000000 2000000
    select area
    delete

    set khalba_driver_dev [dict create]
    set khalba_driver_track [dict create]
    set khalba_driver_points [dict create]

    # ------------------------------------------------------------------
    # Channels: one metal2 track per net, 0.7 um apart
    # ------------------------------------------------------------------

    set channels {
        gates_a  2.35  {vbn vss gatep gaten zp zn cmgate cmfb cmbal}
        drains_a 15.85 {tail vss xp xn zp zn dp dn cmfb cmbal}
        gates_b  23.05 {mid xp xn cmsense vcm vbp}
        drains_b 43.15 {vdd xp xn dp dn zp zn cmtail cmfb cmbal}
        resistor 8.65  {inp inn sump sumn dp dn xp xn mid cmsense}
    }
    foreach {channel base nets} $channels {
        set i 0
        foreach net $nets {
            dict set khalba_driver_track $channel $net [khalba_driver_u [expr {$base + 0.7 * $i}]]
            incr i
        }
    }

    # ------------------------------------------------------------------
    # NMOS row
    # ------------------------------------------------------------------

    # CMFB diodes and tail, the input pair as dummy A B B A dummy, then the
    # output side nearest the spines
    set x 16.0
    set row_a {
        mc3     nfet_01v8     2 1   1 {vss cmfb}  cmfb
        mc4     nfet_01v8     2 1   1 {vss cmbal} cmbal
        mtail   nfet_01v8     4 1   6 {vss tail}  vbn
        dum1    nfet_01v8_lvt 4 0.5 1 {vss vss}   vss
        m1p_a   nfet_01v8_lvt 4 0.5 1 {tail xp}   gatep
        m1n_a   nfet_01v8_lvt 4 0.5 1 {tail xn}   gaten
        m1n_b   nfet_01v8_lvt 4 0.5 1 {xn tail}   gaten
        m1p_b   nfet_01v8_lvt 4 0.5 1 {xp tail}   gatep
        dum2    nfet_01v8_lvt 4 0.5 1 {vss vss}   vss
        msp     nfet_01v8     3 1   1 {vss zp}    cmgate
        msn     nfet_01v8     3 1   1 {vss zn}    cmgate
        mzp     nfet_01v8     4 0.5 1 {vss zp}    zp
        mzn     nfet_01v8     4 0.5 1 {vss zn}    zn
        mpdp    nfet_01v8     4 0.5 4 {vss dp}    zp
        mpdn    nfet_01v8     4 0.5 4 {vss dn}    zn
    }
    foreach {name type w l nf sd gate} $row_a {
        khalba_driver_fet $name $type $w $l $nf $x 9.5
        set dev [dict get $khalba_driver_dev $name]
        set k 0
        foreach strip [dict get $dev strips] {
            khalba_driver_stub drains_a [lindex $sd [expr {$k % 2}]] $strip [dict get $dev top]
            incr k
        }
        foreach pad [dict get $dev gates] {
            khalba_driver_stub gates_a $gate $pad [dict get $dev pad]
        }

        # guard ring to vss
        lassign [dict get $dev ring] rx ry
        khalba_driver_via li $rx $ry
        khalba_driver_stub drains_a vss $rx $ry
        set x [expr {[dict get $dev urx] / 200.0 + 1.5}]
    }
    set right_a $x

    # ------------------------------------------------------------------
    # PMOS row
    # ------------------------------------------------------------------

    set x 16.0
    set row_b {
        mctl    pfet_01v8_lvt 8  1    2 {vdd cmtail} vbp
        mc1     pfet_01v8_lvt 4  0.5  2 {cmtail cmfb}  cmsense
        mc2     pfet_01v8_lvt 4  0.5  2 {cmtail cmbal} vcm
        m3p     pfet_01v8_lvt 12 0.35 2 {vdd xp}     mid
        m3n     pfet_01v8_lvt 12 0.35 2 {vdd xn}     mid
        mfp     pfet_01v8_lvt 8  1    1 {vdd zp}     vbp
        mfn     pfet_01v8_lvt 8  1    1 {vdd zn}     vbp
        mcrp    pfet_01v8_lvt 8  0.35 1 {vdd zp}     xn
        mcrn    pfet_01v8_lvt 8  0.35 1 {vdd zn}     xp
        mpup    pfet_01v8_lvt 8  0.35 4 {vdd dp}     xp
        mpun    pfet_01v8_lvt 8  0.35 4 {vdd dn}     xn
    }
    foreach {name type w l nf sd gate} $row_b {
        khalba_driver_fet $name $type $w $l $nf $x 27.6
        set dev [dict get $khalba_driver_dev $name]
        set k 0
        foreach strip [dict get $dev strips] {
            khalba_driver_stub drains_b [lindex $sd [expr {$k % 2}]] $strip [dict get $dev top]
            incr k
        }
        foreach pad [dict get $dev gates] {
            khalba_driver_stub gates_b $gate $pad [dict get $dev pad]
        }

        # guard ring to vdd
        lassign [dict get $dev ring] rx ry
        khalba_driver_via li $rx $ry
        khalba_driver_stub drains_b vdd $rx $ry
        set x [expr {[dict get $dev urx] / 200.0 + 2.0}]
    }
    set right [expr {max($right_a, $x)}]

    # ------------------------------------------------------------------
    # Spine positions
    # ------------------------------------------------------------------

    # Spines run from nets of the transistor rows to nets shared with the
    # resistors, so the first-stage nodes keep short tracks on both sides.
    set nets {
        vdd vss vbn vbp tail cmgate gatep gaten zp zn
        inp inn sump sumn cmsense dp dn mid xp xn
    }
    set spine_left [expr {$right + 1.0}]
    set spine [dict create]
    set i 0
    foreach net $nets {
        dict set spine $net [khalba_driver_u [expr {$spine_left + 1.0 * $i}]]
        incr i
    }
    set x [expr {$spine_left + 1.0 * $i + 2.0}]

    # the CMFB amplifier sits at the left end, so its nets get spines there
    set i 0
    foreach net {vcm cmfb cmbal cmtail} {
        dict set spine $net [khalba_driver_u [expr {11.5 + 1.0 * $i}]]
        incr i
    }

    # ------------------------------------------------------------------
    # Resistors
    # ------------------------------------------------------------------

    # Long resistors are folded into segments joined at the far end, so both
    # terminals of each resistor face the channel below.
    set resistors {
        rlp  0p69 20    2 {xp mid}
        rln  0p69 20    2 {xn mid}
        rfbp 0p69 51.96 2 {dn sump}
        rfbn 0p69 51.96 2 {dp sumn}
        rinp 0p69 50.90 2 {inp sump}
        rinn 0p69 50.90 2 {inn sumn}
        rcmp 0p35 49.29 4 {dp cmsense}
        rcmn 0p35 49.29 4 {dn cmsense}
    }
    foreach {name width l count ends} $resistors {
        set previous {}
        for {set k 0} {$k < $count} {incr k} {
            khalba_driver_res $name$k $width $l $x 16.2
            set seg [dict get $khalba_driver_dev $name$k]
            if {$k == 0} {
                khalba_driver_stub resistor [lindex $ends 0] [dict get $seg x] [dict get $seg bottom] 60
            }
            if {$k == $count - 1} {
                khalba_driver_stub resistor [lindex $ends 1] [dict get $seg x] [dict get $seg bottom] 60
            }
            if {$previous ne {}} {
                if {$k % 2} {set y [dict get $seg top]} else {set y [dict get $seg bottom]}
                khalba_driver_rect metal1 [dict get $previous x] [expr {$y - 40}] [dict get $seg x] [expr {$y + 40}]
            }
            set previous $seg
            set x [expr {$x + 2.0}]
        }
        set x [expr {$x + 1.0}]
    }

    # ------------------------------------------------------------------
    # Tracks and spines
    # ------------------------------------------------------------------

    # Each track runs to its net's metal3 spine, and the spine joins the
    # channels, the capacitors and the port label.
    set reach [dict create]
    dict for {key xs} $khalba_driver_points {
        lassign $key channel net
        set y [dict get $khalba_driver_track $channel $net]
        set sx [dict get $spine $net]
        set x1 [expr {min([tcl::mathfunc::min {*}$xs], $sx)}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $sx)}]
        khalba_driver_rect metal2 [expr {$x1 - 32}] [expr {$y - 32}] [expr {$x2 + 32}] [expr {$y + 32}]
        khalba_driver_via v2 $sx $y
        dict lappend reach $net $y
    }

    # ------------------------------------------------------------------
    # Capacitors
    # ------------------------------------------------------------------

    # Top plate first. The top plate leaves upward and over the bottom
    # plate's strip, both on metal4.
    set capacitors {
        cfbp 6.9 6.9 sump    dn      10.0
        cfbn 6.9 6.9 sumn    dp      20.0
        ccmp 5   5   cmsense dp      30.0
        ccmn 5   5   cmsense dn      38.0
    }
    foreach {name w l top bottom y} $capacitors {
        box values [khalba_driver_u 1.0] [khalba_driver_u $y] [khalba_driver_u 1.0] [khalba_driver_u $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
        lassign [instance list abutment $name] llx lly urx ury
        set cy [expr {($lly + $ury) / 2}]
        set plate [expr {$urx - [khalba_driver_u 0.4] - 80}]
        set ytop [expr {$ury + 200}]
        khalba_driver_rect metal4 [expr {$plate - 40}] [expr {$cy}] [expr {$plate + 40}] [expr {$ytop + 40}]
        set sx [dict get $spine $top]
        khalba_driver_rect metal4 [expr {$plate - 40}] [expr {$ytop - 40}] $sx [expr {$ytop + 40}]
        khalba_driver_via v3 $sx $ytop
        dict lappend reach $top $ytop
        set sx [dict get $spine $bottom]
        khalba_driver_rect metal4 [expr {$urx + 200}] [expr {$cy - 40}] $sx [expr {$cy + 40}]
        khalba_driver_via v3 $sx $cy
        dict lappend reach $bottom $cy
    }

    # ------------------------------------------------------------------
    # Spines and ports
    # ------------------------------------------------------------------

    set top [khalba_driver_u 50.0]
    set ports {vdd vss vbn vbp vcm inp inn sump sumn gatep gaten cmfb cmgate dp dn}
    dict for {net ys} $reach {
        set sx [dict get $spine $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$net in $ports} {set y2 $top}
        khalba_driver_rect metal3 [expr {$sx - 40}] [expr {$y1 - 100}] [expr {$sx + 40}] [expr {$y2 + 100}]
    }
    set index 1
    foreach net $ports {
        set sx [dict get $spine $net]
        box values [expr {$sx - 40}] [expr {$top - 40}] [expr {$sx + 40}] [expr {$top + 40}]
        label $net FreeSans 0.2um 0 0 0 c metal3
        port make $index
        incr index
    }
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

# Array: 45 trim units in five columns of nine, between four columns of three
# fixed plates, in a ring of dummy units. Bottom plates drop through a met3
# finger and via2 onto met2 tracks under their column, which run down to one
# met3 bus per net; top plates rise through via4 to the sp and sn met5 lines
# along each unit row. The switches hang below the buses.

set cc_pitch_y   6.4
set cc_unit      4.32
set cc_plate     14.25
set cc_balance   22.21
set cc_columns   {0.0 7.4 19.86 32.32 44.78 57.24 69.7 82.16 94.62 107.08 114.48}

# unit pattern, point-symmetric about the centre unit
set cc_units {
    {A3 B3 D3 A2 B2 D2 A3 B3 D3}
    {B3 D3 A3 B2 D2 A2 B3 D3 A3}
    {A1 B1 D1 B0 A0 D0 D1 B1 A1}
    {A3 D3 B3 A2 D2 B2 A3 D3 B3}
    {D3 B3 A3 D2 B2 A2 D3 B3 A3}
}

# fixed plates by row from the bottom, each bank centred
set cc_plates {
    {B A D B}
    {A D D A}
    {B D A B}
}

set cc_top    {A sp B sn D sn}
set cc_drive  {A dn B dp D dn}
set cc_clamp  {A vss B vss D sn}
set cc_buses  {sn vss dn dp A0 A1 A2 A3 B0 B1 B2 B3 D0 D1 D2 D3}
set cc_rails  {sn vss vdd trim0 trim0_b trim1 trim1_b trim2 trim2_b trim3 trim3_b}

# A Cd bottom bus left open sits on sn, so the buses are spaced 1.2 um apart
# to keep what they pick up from their neighbours small; the switches move
# down with them
set cc_bus_pitch 1.6
set cc_shift     [expr {-($cc_bus_pitch - 0.8) * 15}]

proc cc_box {x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc cc_rect {layer x1 y1 x2 y2} {
    cc_box $x1 $y1 $x2 $y2
    paint $layer
}

# contact centred on a point, at the size Magic draws it
proc cc_via {type x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59} $type]
    cc_rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc cc_label {name layer x1 y1 x2 y2} {
    cc_box $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

proc cc_bus_y {net} {
    return [expr {-4.0 - $::cc_bus_pitch * [lsearch $::cc_buses $net]}]
}

proc cc_rail_y {net} {
    return [expr {-37.0 + $::cc_shift - 0.8 * [lsearch $::cc_rails $net]}]
}

# MIM cap with its origin at x y
proc cc_cap {name side x y} {
    set half [expr {$side / 2.0}]
    set x0 [expr {$x - $half - 0.93}]
    set y0 [expr {$y - $half - 0.2}]
    cc_box $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
}

# transistor centred on x y; width and height are the generator's abutment box
proc cc_fet {device name params width height x y} {
    set x0 [expr {$x - $width / 2.0}]
    set y0 [expr {$y - $height / 2.0}]
    cc_box $x0 $y0 $x0 $y0
    eval magic::gencell sky130::$device $name $params
}

# bottom-plate finger with its via2 onto the track below
proc cc_finger {x y_via} {
    cc_rect metal3 [expr {$x - 0.2}] [expr {$y_via - 0.165}] [expr {$x + 0.2}] [expr {$y_via + 0.3}]
    cc_via via2 $x $y_via
}

# met2 track from the highest finger down to the net's bus
proc cc_track {net x y_via} {
    set bus [cc_bus_y $net]
    cc_rect metal2 [expr {$x - 0.2}] [expr {$bus - 0.2}] [expr {$x + 0.2}] [expr {$y_via + 0.2}]
    cc_via via2 $x $bus
}

# met2 strap end up to a bus through via2, via3 and a met4 riser
proc cc_riser {net x y} {
    set bus [cc_bus_y $net]
    cc_via via2 $x $y
    cc_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cc_via via3 $x $y
    cc_rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$bus + 0.2}]
    cc_via via3 $x $bus
}

# met1 from a pad down to a rail
proc cc_drop {net x y_top {half 0.145}} {
    set rail [cc_rail_y $net]
    cc_rect metal1 [expr {$x - $half}] [expr {$rail - 0.21}] [expr {$x + $half}] $y_top
    cc_rect metal1 [expr {$x - 0.16}] [expr {$rail - 0.21}] [expr {$x + 0.16}] [expr {$rail + 0.21}]
    cc_via via1 $x $rail
}

# met1 from below up to a rail
proc cc_rise {net x y_bottom {half 0.145}} {
    set rail [cc_rail_y $net]
    cc_rect metal1 [expr {$x - $half}] $y_bottom [expr {$x + $half}] [expr {$rail + 0.21}]
    cc_rect metal1 [expr {$x - 0.16}] [expr {$rail - 0.21}] [expr {$x + 0.16}] [expr {$rail + 0.21}]
    cc_via via1 $x $rail
}

# guard ring tie: mcon on the ring's bottom edge, met1 down to a rail
proc cc_ring_tie {net x y_ring} {
    cc_via mcon $x [expr {$y_ring + 0.085}]
    cc_drop $net $x [expr {$y_ring + 0.23}]
}

# stripe extension up to a strap, with via1
proc cc_stripe {x y_from y_to} {
    cc_rect metal1 [expr {$x - 0.115}] $y_from [expr {$x + 0.115}] $y_to
    cc_rect metal1 [expr {$x - 0.16}] [expr {$y_to - 0.21}] [expr {$x + 0.16}] [expr {$y_to + 0.21}]
    cc_via via1 $x $y_to
}

# top plate to its met5 line; odd rows carry sn below and sp above, even rows
# the other way, so neighbouring rows share one wide line
proc cc_top_via {net x y {patch 1}} {
    set row [expr {round($y / $::cc_pitch_y)}]
    set sign [expr {($net eq "sp") == ($row % 2 == 1) ? 1 : -1}]
    set y_via [expr {$y + $sign * 1.51}]
    if {$patch} {
        set y1 [expr {$y + $sign * 0.9}]
        set y2 [expr {$y + $sign * 2.1}]
        cc_rect metal4 [expr {$x - 1.32}] [expr {min($y1, $y2)}] [expr {$x - 0.14}] [expr {max($y1, $y2)}]
    }
    cc_via via4 [expr {$x - 0.73}] $y_via
}

proc draw_khalba_cc_array {} {
    global cc_pitch_y cc_unit cc_plate cc_balance cc_columns cc_units cc_plates
    global cc_top cc_drive cc_clamp cc_buses cc_rails cc_shift

    # a .mag left in the build folder by an earlier run is loaded by the
    # frame, so clear it before drawing
    cc_box -500 -500 500 500
    select area
    delete

    set unit_x  [lmap i {1 3 5 7 9} {lindex $cc_columns $i}]
    set plate_x [lmap i {2 4 6 8} {lindex $cc_columns $i}]
    set left    [lindex $cc_columns 0]
    set right   [lindex $cc_columns end]

    # ------------------------------------------------------------------
    # Trim units
    # ------------------------------------------------------------------

    # Cd tracks sit at the column edges with a vss track inside them, because
    # an open Cd bottom plate is on sn and picks up whatever its neighbour
    # carries
    foreach column {0 1 2 3 4} x $unit_x {
        set order [expr {$column == 2 ? {D0 vss A0 B0 A1 B1 vss D1} : {D2 vss A2 B2 A3 B3 vss D3}}]
        for {set row 0} {$row < 9} {incr row} {
            set net  [lindex $cc_units $column $row]
            set bank [string index $net 0]
            set y    [expr {($row + 1) * $cc_pitch_y}]
            cc_cap unit_${column}_${row} $cc_unit $x $y
            cc_top_via [dict get $cc_top $bank] $x $y
            set track [expr {$x - 2.8 + 0.8 * [lsearch $order $net]}]
            cc_finger $track [expr {$y - $cc_unit / 2.0 - 0.45}]
            set highest($net,$column) $y
        }
        foreach net $order i {0 1 2 3 4 5 6 7} {
            set track [expr {$x - 2.8 + 0.8 * $i}]
            if {$net eq "vss"} {
                cc_track vss $track [expr {9 * $cc_pitch_y}]
            } else {
                cc_track $net $track [expr {$highest($net,$column) - $cc_unit / 2.0 - 0.45}]
            }
        }
    }

    # ------------------------------------------------------------------
    # Fixed plates
    # ------------------------------------------------------------------

    foreach column {0 1 2 3} x $plate_x {
        for {set row 0} {$row < 3} {incr row} {
            set bank [lindex $cc_plates $row $column]
            set y    [expr {(3 * $row + 2) * $cc_pitch_y}]
            cc_cap plate_${column}_${row} $cc_plate $x $y
            cc_top_via [dict get $cc_top $bank] $x $y 0
            set net [dict get $cc_drive $bank]
            set track [expr {$net eq "dn" ? $x - 2.0 : $x + 2.0}]
            cc_finger $track [expr {$y - $cc_plate / 2.0 - 0.45}]
            set top($net,$column) [expr {$y - $cc_plate / 2.0 - 0.45}]
        }
        foreach net {dn dp} {
            if {[info exists top($net,$column)]} {
                cc_track $net [expr {$net eq "dn" ? $x - 2.0 : $x + 2.0}] $top($net,$column)
            }
        }
    }

    # ------------------------------------------------------------------
    # Dummy ring
    # ------------------------------------------------------------------

    # every dummy has its top plate strapped to its bottom, and the ring's
    # met3 is one piece tied to vss
    set dummies {}
    set ring_pitch [expr {($right - $left) / 16.0}]
    for {set i 0} {$i <= 16} {incr i} {
        lappend dummies [expr {$left + $i * $ring_pitch}] 0.0
        lappend dummies [expr {$left + $i * $ring_pitch}] [expr {10 * $cc_pitch_y}]
    }
    for {set row 1} {$row <= 9} {incr row} {
        lappend dummies $left [expr {$row * $cc_pitch_y}] $right [expr {$row * $cc_pitch_y}]
    }
    set n 0
    foreach {x y} $dummies {
        cc_cap dummy_[incr n] $cc_unit $x $y
        cc_rect metal4 [expr {$x - 1.0}] [expr {$y - 0.3}] [expr {$x + 2.8}] [expr {$y + 0.3}]
    }
    set top_y [expr {10 * $cc_pitch_y}]
    cc_rect metal3 [expr {$left - 3.09}] -2.36 [expr {$right + 3.09}] 2.36
    cc_rect metal3 [expr {$left - 3.09}] [expr {$top_y - 2.36}] [expr {$right + 3.09}] [expr {$top_y + 2.36}]
    cc_rect metal3 [expr {$left - 3.09}] -2.36 [expr {$left + 3.09}] [expr {$top_y + 2.36}]
    cc_rect metal3 [expr {$right - 3.09}] -2.36 [expr {$right + 3.09}] [expr {$top_y + 2.36}]
    set x [expr {$left + 3.36}]
    cc_via via2 $x 0.0
    cc_rect metal2 [expr {$x - 0.2}] [expr {[cc_bus_y vss] - 0.2}] [expr {$x + 0.2}] 0.2
    cc_via via2 $x [cc_bus_y vss]

    # ------------------------------------------------------------------
    # Sense lines on met5
    # ------------------------------------------------------------------

    # sp lines tie on the left, sn lines on the right
    for {set row 1} {$row <= 9} {incr row} {
        set y [expr {$row * $cc_pitch_y}]
        set below [expr {$row % 2 ? "sn" : "sp"}]
        set above [expr {$row % 2 ? "sp" : "sn"}]
        set y_top [expr {$row == 9 ? $y + 2.4 : $y + $cc_pitch_y - 0.8}]
        foreach net [list $below $above] y1 [list [expr {$y - 2.4}] [expr {$y + 0.8}]] y2 [list [expr {$y - 0.8}] $y_top] {
            if {$net eq "sp"} {
                cc_rect metal5 -9.6 $y1 118.4 $y2
            } else {
                cc_rect metal5 -6.4 $y1 121.6 $y2
            }
        }
    }
    cc_rect metal5 -9.6 [expr {$cc_pitch_y + 0.8}] -8.0 [expr {9 * $cc_pitch_y + 2.4}]
    cc_rect metal5 120.0 [expr {[cc_bus_y sn] - 1.0}] 121.6 [expr {9 * $cc_pitch_y - 0.8}]
    cc_via via4 120.8 [cc_bus_y sn]
    cc_via via3 120.8 [cc_bus_y sn]

    # ------------------------------------------------------------------
    # Buses
    # ------------------------------------------------------------------

    foreach net $cc_buses {
        set y [cc_bus_y $net]
        set end [expr {$net eq "dn" ? 140.5 : 122.0}]
        cc_rect metal3 -3.0 [expr {$y - 0.2}] $end [expr {$y + 0.2}]
    }

    # ------------------------------------------------------------------
    # Switches: T-gate, clamp, straps and risers per bank and bit
    # ------------------------------------------------------------------

    set y_drive  [expr {-17.4 + $cc_shift}]
    set y_bottom [expr {-18.2 + $cc_shift}]
    set y_top    [expr {-19.0 + $cc_shift}]
    set group 0
    foreach bank {A B D} {
        foreach bit {0 1 2 3} {
            set x0 [expr {-1.0 + 9.0 * $group}]
            set w  [expr {2 << $bit}]
            set net $bank$bit
            set trim trim$bit
            set trim_b trim${bit}_b

            set xn [expr {$x0 + 1.2}]
            set yn [expr {$y_top - $w / 2.0 - 0.155}]
            cc_fet sky130_fd_pr__nfet_01v8 switch_n_$net "w $w l 0.15 nf 1 topc 0 botc 1" 1.58 [expr {$w + 1.26}] $xn $yn
            set xp [expr {$x0 + 3.8}]
            set yp [expr {$y_top - $w / 2.0 - 0.18}]
            cc_fet sky130_fd_pr__pfet_01v8_lvt switch_p_$net "w $w l 0.35 nf 1 topc 0 botc 1" 1.78 [expr {$w + 1.31}] $xp $yp
            set xc [expr {$x0 + 6.6}]
            set yc [expr {$y_top - 0.365}]
            cc_fet sky130_fd_pr__nfet_01v8 clamp_$net "w 0.42 l 0.15 nf 1 topc 0 botc 1" 1.58 1.68 $xc $yc

            # drive side: both sources to the drive strap
            cc_stripe [expr {$xn - 0.22}] [expr {$y_top - 0.3}] $y_drive
            cc_stripe [expr {$xp - 0.32}] [expr {$y_top - 0.3}] $y_drive
            cc_rect metal2 [expr {$x0 - 0.2}] [expr {$y_drive - 0.2}] [expr {$xp - 0.12}] [expr {$y_drive + 0.2}]
            cc_riser [dict get $cc_drive $bank] $x0 $y_drive

            # bottom-plate side: both drains and the clamp to the bottom strap
            cc_stripe [expr {$xn + 0.22}] [expr {$y_top - 0.3}] $y_bottom
            cc_stripe [expr {$xp + 0.32}] [expr {$y_top - 0.3}] $y_bottom
            cc_stripe [expr {$xc + 0.22}] [expr {$y_top - 0.3}] $y_bottom
            cc_rect metal2 [expr {$xn + 0.02}] [expr {$y_bottom - 0.2}] [expr {$x0 + 8.0}] [expr {$y_bottom + 0.2}]
            cc_riser $net [expr {$x0 + 7.8}] $y_bottom

            # clamp source straight up to its bus
            cc_stripe [expr {$xc - 0.22}] [expr {$y_top - 0.3}] $y_drive
            cc_rect metal2 [expr {$xc - 0.42}] [expr {$y_drive - 0.2}] [expr {$xc - 0.02}] [expr {$y_drive + 0.2}]
            cc_riser [dict get $cc_clamp $bank] [expr {$xc - 0.22}] $y_drive

            # gates and bodies down to the rails
            cc_drop $trim   $xn [expr {$yn - $w / 2.0 - 0.005}]
            cc_drop $trim_b $xp [expr {$yp - $w / 2.0 - 0.025}] 0.155
            cc_drop $trim_b $xc [expr {$yc - 0.215}]
            cc_ring_tie vss [expr {$xn - 0.55}] [expr {$yn - $w / 2.0 - 0.715}]
            cc_ring_tie vdd [expr {$xp - 0.55}] [expr {$yp - $w / 2.0 - 0.74}]
            cc_ring_tie vss [expr {$xc - 0.55}] [expr {$yc - 0.925}]
            incr group
        }
    }

    # ------------------------------------------------------------------
    # Trim inverters
    # ------------------------------------------------------------------

    set y_inverter [expr {-48.5 + $cc_shift}]
    foreach bit {0 1 2 3} {
        set xi [expr {-8.0 - 6.5 * $bit}]
        set xq [expr {$xi + 3.0}]
        cc_fet sky130_fd_pr__nfet_01v8 inverter_n$bit "w 0.42 l 0.15 nf 1 topc 1 botc 0" 1.58 1.68 $xi $y_inverter
        cc_fet sky130_fd_pr__pfet_01v8 inverter_p$bit "w 0.84 l 0.15 nf 1 topc 1 botc 0" 1.58 2.15 $xq $y_inverter
        foreach x [list $xi $xq] supply {vss vdd} {
            # source jog over the ring, which it ties, then up to the supply rail
            cc_rect metal1 [expr {$x - 1.25}] [expr {$y_inverter - 0.3}] [expr {$x - 0.105}] [expr {$y_inverter + 0.0}]
            cc_via mcon [expr {$x - 0.79}] [expr {$y_inverter - 0.15}]
            cc_rise $supply [expr {$x - 1.105}] [expr {$y_inverter - 0.3}]
            # drain jog out to the right, then up to trim_b
            cc_rect metal1 [expr {$x + 0.105}] [expr {$y_inverter - 0.3}] [expr {$x + 1.25}] [expr {$y_inverter + 0.0}]
            cc_rise trim${bit}_b [expr {$x + 1.105}] [expr {$y_inverter - 0.3}]
        }
        cc_rise trim$bit $xi [expr {$y_inverter + 0.215}]
        cc_rise trim$bit $xq [expr {$y_inverter + 0.445}]
    }

    # ------------------------------------------------------------------
    # sn balance and dn balance
    # ------------------------------------------------------------------

    # gate oxide from sn to vss, source, drain and ring tied together
    set length 12.71
    set half [expr {$length / 2.0}]
    set xb 118.0
    set yb [expr {$y_top - 5.155}]
    cc_fet sky130_fd_pr__nfet_01v8_lvt balance_sn "w 10 l $length nf 1 topc 0 botc 1" [expr {$length + 1.43}] 11.26 $xb $yb
    foreach side {-1 1} {
        set x1 [expr {$xb + $side * ($half + 0.03)}]
        set x2 [expr {$xb + $side * ($half + 0.86)}]
        cc_rect metal1 [expr {min($x1, $x2)}] [expr {$yb - 0.2}] [expr {max($x1, $x2)}] [expr {$yb + 0.2}]
        cc_via mcon [expr {$xb + $side * ($half + 0.715)}] $yb
    }
    cc_drop sn $xb [expr {$yb - 5.005}]
    cc_ring_tie vss [expr {$xb - 3.0}] [expr {$yb - 5.715}]

    # sp ground balance: a MIM per bit from sp to a plate that the bit's
    # clamp holds at vss while the bit is open
    set y_clamp [expr {$y_top - 3.0}]
    set y_plate [expr {$y_top + 6.0}]
    cc_rect metal5 -9.6 [expr {$y_plate - 0.8}] -8.0 [expr {$cc_pitch_y + 0.8}]
    cc_rect metal5 -62.0 [expr {$y_plate - 0.8}] -8.0 [expr {$y_plate + 0.8}]
    foreach bit {0 1 2 3} side {2.4 3.24 4.65 6.63} xg {-16.0 -24.0 -34.0 -48.0} {
        set xc [expr {$xg - 0.73 - 0.22}]
        cc_cap sp_ground$bit $side $xg $y_plate
        cc_via via4 [expr {$xg - 0.73}] $y_plate
        cc_fet sky130_fd_pr__nfet_01v8 sp_clamp$bit "w 0.42 l 0.15 nf 1 topc 0 botc 1" 1.58 1.68 $xc $y_clamp
        # source to the ring, which the ring tie takes to vss
        cc_rect metal1 [expr {$xc - 1.0}] [expr {$y_clamp + 0.0}] [expr {$xc - 0.105}] [expr {$y_clamp + 0.3}]
        cc_via mcon [expr {$xc - 0.79}] [expr {$y_clamp + 0.15}]
        cc_ring_tie vss [expr {$xc - 0.55}] [expr {$y_clamp - 0.925}]
        cc_drop trim${bit}_b $xc [expr {$y_clamp - 0.215}]
        # drain up to a finger under the plate
        set y_via [expr {$y_plate - $side / 2.0 - 0.45}]
        set x_d [expr {$xc + 0.22}]
        cc_finger $x_d $y_via
        cc_rect metal2 [expr {$x_d - 0.2}] [expr {$y_clamp + 0.1}] [expr {$x_d + 0.2}] [expr {$y_via + 0.2}]
        cc_stripe $x_d [expr {$y_clamp + 0.0}] [expr {$y_clamp + 0.3}]

        # plate short to sp while the bit is closed, left of the clamp; its
        # vias to sp sit below the plates, clear of their bottom metal, and
        # a met5 spur joins the sp line
        set x_s [expr {$xc - 2.82}]
        set xs [expr {$x_s + 0.22}]
        set y_s [expr {$y_clamp + 2.4}]
        cc_fet sky130_fd_pr__nfet_01v8 sp_short$bit "w 0.42 l 0.15 nf 1 topc 0 botc 1" 1.58 1.68 $xs $y_clamp
        cc_ring_tie vss [expr {$xs - 0.55}] [expr {$y_clamp - 0.925}]
        cc_drop trim$bit $xs [expr {$y_clamp - 0.215}]
        cc_stripe [expr {$xs + 0.22}] [expr {$y_clamp + 0.0}] [expr {$y_clamp + 0.3}]
        cc_rect metal2 [expr {$xs + 0.02}] [expr {$y_clamp + 0.1}] [expr {$x_d + 0.2}] [expr {$y_clamp + 0.5}]
        cc_stripe $x_s [expr {$y_clamp + 0.0}] [expr {$y_clamp + 1.2}]
        cc_rect metal2 [expr {$x_s - 0.2}] [expr {$y_clamp + 1.0}] [expr {$x_s + 0.2}] [expr {$y_s + 0.2}]
        cc_via via2 $x_s $y_s
        cc_rect metal3 [expr {$x_s - 0.25}] [expr {$y_s - 0.25}] [expr {$x_s + 0.25}] [expr {$y_s + 0.25}]
        cc_via via3 $x_s $y_s
        cc_rect metal4 [expr {$x_s - 0.8}] [expr {$y_s - 0.8}] [expr {$x_s + 0.8}] [expr {$y_s + 0.8}]
        cc_via via4 $x_s $y_s
        cc_rect metal5 [expr {$x_s - 0.8}] [expr {$y_s - 0.8}] [expr {$x_s + 0.8}] $y_plate
    }

    # MIM from dn to vss, top plate up to the dn bus on met4
    set xm 145.0
    set ym [expr {-22.0 + $cc_shift}]
    cc_cap balance_dn $cc_balance $xm $ym
    cc_rect metal4 139.8 [expr {$ym}] 140.2 [expr {[cc_bus_y dn] + 0.2}]
    cc_via via3 140.0 [cc_bus_y dn]
    set half [expr {$cc_balance / 2.0 + 0.2}]
    cc_rect metal3 139.8 [expr {$ym - $half - 0.7}] 140.2 [expr {$ym - $half + 0.1}]
    cc_via via2 140.0 [expr {$ym - $half - 0.45}]
    cc_rect metal2 139.8 [expr {[cc_rail_y vss] - 0.2}] 140.2 [expr {$ym - $half - 0.25}]

    # ------------------------------------------------------------------
    # Rails, rail-to-bus links and ports
    # ------------------------------------------------------------------

    foreach net $cc_rails {
        set y [cc_rail_y $net]
        set end 108.5
        if {$net eq "vss"} { set end 140.5 }
        if {$net eq "sn"}  { set end 118.5 }
        set start [expr {$net eq "vss" || [string match trim* $net] ? -54.0 : -30.0}]
        cc_rect metal2 $start [expr {$y - 0.2}] $end [expr {$y + 0.2}]
    }
    foreach net {vss sn} x {107.0 107.8} {
        set y [cc_rail_y $net]
        cc_via via2 $x $y
        cc_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        cc_via via3 $x $y
        cc_rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {[cc_bus_y $net] + 0.2}]
        cc_via via3 $x [cc_bus_y $net]
    }

    set y [cc_rail_y vdd]
    cc_label vdd metal2 -30.0 [expr {$y - 0.2}] -29.0 [expr {$y + 0.2}]
    set y [cc_rail_y vss]
    cc_label vss metal2 -30.0 [expr {$y - 0.2}] -29.0 [expr {$y + 0.2}]
    foreach net {dp dn} {
        set y [cc_bus_y $net]
        cc_label $net metal3 -3.0 [expr {$y - 0.2}] -2.4 [expr {$y + 0.2}]
    }
    cc_label sp metal5 -9.6 20.0 -8.0 22.0
    cc_label sn metal5 120.0 20.0 121.6 22.0
    foreach bit {3 2 1 0} {
        set y [cc_rail_y trim$bit]
        cc_label trim$bit metal2 -30.0 [expr {$y - 0.2}] -29.0 [expr {$y + 0.2}]
    }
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
