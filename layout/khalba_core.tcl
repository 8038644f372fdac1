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

proc draw_khalba_sense {} {
    error "khalba_sense is not drawn yet"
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
        set start [expr {$net eq "vss" || [string match *_b $net] ? -50.0 : -30.0}]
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
