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

proc draw_khalba_sense {} {
    error "khalba_sense is not drawn yet"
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
