# ---------------------------------------------------------------------------
# hp_osc.tcl  drawn oscillator core from the kit's device generators
# ---------------------------------------------------------------------------

# Run from the project's root (make layout).

set out build/layout
file mkdir $out
snap internal
drc off

# ---------------------------------------------------------------------------
# drawing frame
# ---------------------------------------------------------------------------

# A frame is {x offset, y offset, y sign}. The b half is the a half mirrored
# about y = 0 and moved right by the glide, so that the lanes of the two
# halves interleave in the track channel.
set frame {0 0 1}

proc internal {value} { expr {round($value * 200)} }

proc rect {layer x1 y1 x2 y2} {
    lassign $::frame ox oy sy
    set ya [expr {$oy + $sy * $y1}]
    set yb [expr {$oy + $sy * $y2}]
    box values [internal [expr {$ox + min($x1, $x2)}]] [internal [expr {min($ya, $yb)}]] \
               [internal [expr {$ox + max($x1, $x2)}]] [internal [expr {max($ya, $yb)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# contacts with directional enclosure (h or v)
proc stretch {direction long short} {
    expr {$direction eq "h" ? [list $long $short] : [list $short $long]}
}

proc mcon {x y {direction v}} {
    centred locali $x $y 0.17 0.17
    centred mcon $x $y 0.17 0.17
    centred metal1 $x $y {*}[stretch $direction 0.29 0.23]
}

proc via1 {x y {direction v}} {
    centred via1 $x $y 0.26 0.26
    centred metal1 $x $y {*}[stretch $direction 0.32 0.26]
    centred metal2 $x $y {*}[stretch $direction 0.32 0.26]
}

proc via2 {x y {direction v}} {
    centred via2 $x $y 0.28 0.28
    centred metal2 $x $y {*}[stretch $direction 0.37 0.28]
    centred metal3 $x $y 0.33 0.33
}

proc via3 {x y {direction v}} {
    centred via3 $x $y 0.32 0.32
    centred metal3 $x $y {*}[stretch $direction 0.38 0.32]
    centred metal4 $x $y 0.33 0.33
}

# wires, ends extended by half a width
proc vline {layer x y1 y2 {width 0.14}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}
proc hline {layer y x1 x2 {width 0.14}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# via2 on via3
proc stack {x y} {
    centred via2 $x $y 0.28 0.28
    centred metal2 $x $y 0.28 0.37
    centred metal3 $x $y 0.5 0.5
    centred via3 $x $y 0.32 0.32
    centred metal4 $x $y 0.34 0.34
}

# ---------------------------------------------------------------------------
# device cells
# ---------------------------------------------------------------------------

# one generated cell per device kind, placed by its diffusion box
proc device {name generator parameters} {
    load $name -quiet
    set defaults [sky130::${generator}_defaults]
    sky130::${generator}_draw [dict merge $defaults {guard 0 min_allc 0} $parameters]
    select top cell
    set whole [box values]
    set diffusion [expr {[string match *pfet* $generator] ? "pdiff" : "ndiff"}]
    set contact   [expr {[string match *pfet* $generator] ? "pdiffc" : "ndiffc"}]
    foreach {key layer} [list diff $diffusion stripe $contact] {
        box values {*}$whole
        select clear
        select area $layer
        set ::device($name,$key) [lmap value [select bbox] {expr {$value / 200.0}}]
    }
    select clear
    set fingers [dict get $parameters nf]
    lassign $::device($name,stripe) x1 - x2 -
    set ::device($name,stripes) {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend ::device($name,stripes) [expr {$x1 + 0.085 + $k * ($x2 - $x1 - 0.17) / $fingers}]
    }
}

# diffusion corner at (x, y); returns the stripe centres
proc put {name x y} {
    lassign $::frame ox oy sy
    lassign $::device($name,diff) dx1 dy1
    set cx [expr {$x - $dx1}]
    set cy [expr {$y - $dy1}]
    box values 0 0 0 0
    if {$sy > 0} {
        getcell $name child 0 0 parent [internal [expr {$ox + $cx}]] [internal [expr {$oy + $cy}]]
    } else {
        getcell $name v child 0 0 parent [internal [expr {$ox + $cx}]] [internal [expr {$oy - $cy}]]
    }
    lmap stripe $::device($name,stripes) {expr {$cx + $stripe}}
}

# turned a quarter (90: heads right, 270: heads left), centred on (x, y)
proc turned {name orientation x y} {
    lassign $::device($name,diff) dx1 dy1 dx2 dy2
    if {$orientation == 90} {
        set cx [expr {$x - ($dy1 + $dy2) / 2.0}]
        set cy [expr {$y + ($dx1 + $dx2) / 2.0}]
        set stripes [lmap stripe $::device($name,stripes) {expr {$cy - $stripe}}]
    } else {
        set cx [expr {$x + ($dy1 + $dy2) / 2.0}]
        set cy [expr {$y - ($dx1 + $dx2) / 2.0}]
        set stripes [lmap stripe $::device($name,stripes) {expr {$cy + $stripe}}]
    }
    box values 0 0 0 0
    getcell $name $orientation child 0 0 parent [internal $cx] [internal $cy]
    lsort -real $stripes
}

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

# Source and drain stripes are left in li, with met1 only where a wire lands,
# because met1 stripes added 2 to 4 % to the extracted node load.

# ring inverters
device ring_nm $nlvt {w 1.5  nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}
device ring_nf $nlvt {w 0.75 nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}
device ring_nx $nlvt {w 0.42 nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}
device ring_ns $nlvt {w 2    nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}
device ring_pm $pfet {w 2.2  nf 2 topc 0 botc 0 viasrc 0 viadrn 0}
device ring_pf $pfet {w 1.1  nf 2 topc 0 botc 0 viasrc 0 viadrn 0}
device ring_px $pfet {w 0.66 nf 2 topc 0 botc 0 viasrc 0 viadrn 0}

# bank switches
device bank_n0 $nfet {w 0.42 nf 1 topc 0 botc 0 viagate 0 viasrc 0 viadrn 0}
device bank_n1 $nfet {w 0.5  nf 1 topc 0 botc 0 viagate 0 viasrc 0 viadrn 0}
device bank_n2 $nfet {w 1    nf 1 topc 0 botc 0 viagate 0 viasrc 0 viadrn 0}
device bank_n3 $nfet {w 1    nf 2 topc 0 botc 0 viagate 0 viasrc 0 viadrn 0}
device bank_n4 $nfet {w 2    nf 2 topc 0 botc 0 viagate 0 viasrc 0 viadrn 0}
device bank_p  $pfet {w 0.42 nf 1 topc 0 botc 0 viagate 0 viasrc 0 viadrn 0}

# injection switch
device inj_series $nfet {w 3 nf 4 topc 1 botc 0 viasrc 0 viadrn 0}
device inj_bridge $nfet {w 1.5 nf 2 topc 1 botc 0 viasrc 0 viadrn 0}

# The MIM unit's bottom plate is cut to the minimum surround, because the
# plate's capacitance to the substrate loads the ring node at band 0.
load mim_unit -quiet
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    {w 2 l 2 bot_surround 0.14 end_spacing 0.2}]
select top cell
set whole [box values]
foreach {key layer} {cap mimcap plate metal3 contact via3} {
    box values {*}$whole
    select clear
    select area $layer
    set mim($key) [lmap value [select bbox] {expr {$value / 200.0}}]
}
select clear
# met4 top plate patch and bottom plate strip
set mim(patch) [list [expr {[lindex $mim(cap) 0] + 0.195}] [expr {[lindex $mim(cap) 2] - 0.195}]]
set mim(strip) [list [expr {[lindex $mim(contact) 0] - 0.06}] [expr {[lindex $mim(contact) 2] + 0.08}]]

load hp_osc -quiet

# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------

# columns by stage, stage 0 at the right; a nodes above the axis
set pitch  11.1
set glide  0.76
set width  0.34

# Tracks run a2 a0 a3 a1 out from the axis, so that neighbours are at most
# 90 degrees apart in phase and couple little. At an even 1 um pitch stage 0
# ran about 4 ps fast and stage 1 about 4 ps slow, so a0 is drawn in to 0.7 um
# from a2 and a1 out to 1.4 um from a3, with a shield between a0 and a3.
#                a0   a1   a2   a3
set track       {1.5  4.2  0.8  2.8}
set dummy        5.5

proc column_x {stage} { expr {(3 - $stage) * $::pitch} }

# slices and banks sit above the channel
set lift [expr {$dummy - 3.2}]

# ring slice
set centre(m) 0.625
set centre(f) 2.145
set centre(x) 3.665
set centre(s) 5.185
set n_top     [expr {6.3 + $lift}]
set p_bottom  [expr {7.1 + $lift}]
set node_bar  [expr {4.8 + $lift}]
set vss_rail  [list [expr {3.6 + $lift}] [expr {4.01 + $lift}]]
set vr_rail   [list [expr {9.6 + $lift}] [expr {10.01 + $lift}]]
set riser_x   -0.35

# bank switches by bit
set switch_x  {6.3 5.1 3.9 2.6 1.0}
set switch_p  [expr {10.35 + $lift}]
set switch_n  [expr {13.25 + $lift}]
set band_y    [lmap y {11.3 11.7 12.1 12.5 12.9} {expr {$y + $lift}}]
set bank_vss  [list [expr {15.55 + $lift}] [expr {15.96 + $lift}]]

# MIM array
set array_y   [expr {19.6 + $lift}]
set unit_x    {1.2 6.15}
set unit_dy   2.84

# injection group
set group_x   7.3

# ---------------------------------------------------------------------------
# taps
# ---------------------------------------------------------------------------

proc tap_rail {diffusion contact x1 x2 y1 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.12}] [expr {$x2 - 0.2}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.04}] [expr {$x2 - 0.1}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.09}] [expr {$x2 - 0.2}] [expr {$y2 - 0.09}]
    rect metal1 $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------------------
# ring slice
# ---------------------------------------------------------------------------

# track y in the slice's own frame
proc track_y {side index own} {
    set y [lindex $::track $index]
    expr {$side eq $own ? $y : -$y}
}

proc other {side} { expr {$side eq "a" ? "b" : "a"} }

# via positions on each node track, so that the track ends at its last via
proc tap {net x} {
    lappend ::taps($net) [expr {[lindex $::frame 0] + $x}]
}

# main, feed-forward and latch inputs; a and b swap where the index wraps
proc inputs {side stage} {
    set main [expr {$stage == 0 ? [list [other $side] 3] : [list $side [expr {$stage - 1}]]}]
    set feed [expr {$stage >= 2 ? [list [other $side] [expr {$stage - 2}]] : [list $side [expr {$stage + 2}]]}]
    list m $main f $feed x [list [other $side] $stage]
}

proc slice {side stage} {
    global centre n_top p_bottom node_bar vss_rail vr_rail riser_x

    # n row under the heads
    foreach {role cell w} {m ring_nm 1.5 f ring_nf 0.75 x ring_nx 0.42 s ring_ns 2} {
        put $cell [expr {$centre($role) - 0.625}] [expr {$n_top - $w}]
        set wn($role) $w
    }

    # p row over the heads
    foreach {role cell w} {m ring_pm 2.2 f ring_pf 1.1 x ring_px 0.66} {
        put $cell [expr {$centre($role) - 0.625}] $p_bottom
        set wp($role) $w
    }

    # rails and taps
    tap_rail psubdiff psc -0.2 6.0 {*}$vss_rail
    rect nwell -0.3 [expr {$p_bottom - 0.18}] 4.5 [lindex $vr_rail 0]

    foreach role {m f x s} {
        set xc $centre($role)
        set bottom [expr {$n_top - $wn($role)}]

        # sources to the rails
        foreach stripe [list [expr {$xc - 0.48}] [expr {$xc + 0.48}]] {
            rect locali [expr {$stripe - 0.085}] [expr {[lindex $vss_rail 1] - 0.1}] [expr {$stripe + 0.085}] $bottom
            if {$role ne "s"} {
                rect locali [expr {$stripe - 0.085}] [expr {$p_bottom + $wp($role)}] \
                            [expr {$stripe + 0.085}] [expr {[lindex $vr_rail 0] + 0.1}]
            }
        }

        # merged gate head
        set head_y [expr {$n_top + 0.275}]
        rect poly [expr {$xc - 0.405}] [expr {$n_top + 0.11}] [expr {$xc + 0.405}] [expr {$n_top + 0.44}]
        rect locali [expr {$xc - 0.405}] [expr {$head_y - 0.085}] [expr {$xc + 0.405}] [expr {$head_y + 0.085}]

        # drain jumper to the node bar
        set n_mid [expr {$bottom + $wn($role) / 2.0}]
        mcon $xc $n_mid
        via1 $xc $n_mid
        via2 $xc $node_bar
        if {$role ne "s"} {
            set p_mid [expr {$p_bottom + $wp($role) / 2.0}]
            mcon $xc $p_mid
            via1 $xc $p_mid
            vline metal2 $xc $node_bar $p_mid
            foreach finger {-0.24 0.24} {
                rect poly [expr {$xc + $finger - 0.075}] [expr {$n_top + 0.3}] \
                          [expr {$xc + $finger + 0.075}] [expr {$p_bottom - 0.05}]
            }
        } else {
            vline metal2 $xc $node_bar $n_mid
        }
    }

    # gate lanes to the input tracks
    foreach {role input} [inputs $side $stage] {
        lassign $input in_side in_index
        set xl [expr {$centre($role) - 0.48}]
        set head_y [expr {$n_top + 0.275}]
        rect locali [expr {$xl - 0.085}] [expr {$head_y - 0.085}] [expr {$centre($role) - 0.3}] [expr {$head_y + 0.085}]
        mcon $xl $head_y
        via1 $xl $head_y
        set ty [track_y $in_side $in_index $side]
        vline metal2 $xl $ty $head_y
        via2 $xl $ty
        tap $in_side$in_index $xl
    }

    # node lane and node bar
    set ty [track_y $side $stage $side]
    vline metal2 $centre(s) $ty $node_bar
    via2 $centre(s) $ty
    tap $side$stage $centre(s)
    hline metal3 $node_bar 0.2 6.5 0.34

    # start gate: START on a0, VSS elsewhere
    set xs $centre(s)
    set head_y [expr {$n_top + 0.275}]
    if {$side eq "a" && $stage == 0} {
        rect locali $xs [expr {$head_y - 0.085}] [expr {$xs + 1.0}] [expr {$head_y + 0.085}]
        mcon [expr {$xs + 0.9}] $head_y h
        rect metal1 [expr {$xs + 0.7}] [expr {$head_y - 0.115}] [expr {$xs + 1.1}] [expr {$head_y + 0.115}]
    } else {
        rect locali [expr {$xs - 0.565}] [expr {[lindex $vss_rail 1] - 0.1}] [expr {$xs - 0.395}] [expr {$head_y + 0.085}]
    }

    # VSS riser, dummy track to bank rail
    vline metal2 $riser_x $::dummy [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
    via2 $riser_x $::dummy
    via1 $riser_x [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
    rect metal1 [expr {$riser_x - 0.15}] [lindex $vss_rail 0] -0.2 [lindex $vss_rail 1]
    set top_rail [expr {([lindex $::bank_vss 0] + [lindex $::bank_vss 1]) / 2.0}]
    vline metal2 $riser_x [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}] $top_rail
    via1 $riser_x $top_rail
}

# ---------------------------------------------------------------------------
# bank: switches and MIM array
# ---------------------------------------------------------------------------

proc bank {} {
    global switch_x switch_p switch_n band_y bank_vss array_y unit_x unit_dy

    # switches: p row, band lines, n row
    set cells {bank_n0 bank_n1 bank_n2 bank_n3 bank_n4}
    set widths {0.42 0.5 1 1 2}
    for {set bit 0} {$bit < 5} {incr bit} {
        set xb [lindex $switch_x $bit]
        set cell [lindex $cells $bit]
        set w [lindex $widths $bit]
        set half [expr {[string match *3 $cell] || [string match *4 $cell] ? 0.625 : 0.365}]
        set ns [put $cell [expr {$xb - $half}] $switch_n]
        set ps [put bank_p [expr {$xb - 0.365}] $switch_p]
        set p_top [expr {$switch_p + 0.42}]
        set n_top [expr {$switch_n + $w}]

        # gate and band contact
        if {[llength $ns] == 3} {
            rect poly [expr {$xb - 0.315}] [expr {$switch_n - 0.28}] [expr {$xb + 0.315}] [expr {$switch_n - 0.1}]
        }
        rect poly [expr {$xb - 0.075}] [expr {$p_top + 0.05}] [expr {$xb + 0.075}] [expr {$switch_n - 0.13}]
        set yb [lindex $band_y $bit]
        rect poly [expr {$xb - 0.165}] [expr {$yb - 0.135}] [expr {$xb + 0.165}] [expr {$yb + 0.135}]
        centred pc $xb $yb 0.17 0.17
        centred locali $xb $yb 0.33 0.17
        centred mcon $xb $yb 0.17 0.17

        # n sources
        if {[llength $ns] == 3} {
            set sources [list [lindex $ns 0] [lindex $ns 2]]
            set drain_n [lindex $ns 1]
        } else {
            set sources [list [lindex $ns 0]]
            set drain_n [lindex $ns 1]
        }
        foreach stripe $sources {
            rect locali [expr {$stripe - 0.085}] $n_top [expr {$stripe + 0.085}] [expr {[lindex $bank_vss 0] + 0.1}]
        }

        # p source to the strap, drains joined
        set source_p [lindex $ps 0]
        set drain_p [lindex $ps 1]
        set p_mid [expr {$switch_p + 0.21}]
        mcon $source_p $p_mid
        via1 $source_p $p_mid
        via2 $source_p $p_mid
        mcon $drain_p $p_mid
        via1 $drain_p $p_mid
        set n_mid [expr {$switch_n + $w / 2.0}]
        mcon $drain_n $n_mid
        via1 $drain_n $n_mid
        set jog [expr {$n_mid - 0.6}]
        vline metal2 $drain_p $p_mid $jog
        hline metal2 $jog $drain_p $drain_n
        vline metal2 $drain_n $jog $n_mid
        set drain($bit) $drain_n
        set mid($bit) $n_mid
    }

    # band lines, node strap, rails
    for {set bit 0} {$bit < 5} {incr bit} {
        hline metal1 [lindex $band_y $bit] -5.0 [expr {$::pitch + 0.1}] 0.23
    }
    hline metal3 [expr {$switch_p + 0.21}] 0.0 6.9 0.34
    tap_rail psubdiff psc -1.6 [expr {$::pitch + 0.1}] {*}$bank_vss
    tap_rail nsubdiff nsc -2.2 [expr {$::pitch + 0.1}] {*}$::vr_rail
    rect nwell -2.4 [expr {[lindex $::vr_rail 0] - 0.18}] [expr {$::pitch + 0.3}] [expr {$switch_p + 0.75}]

    # Column 0 holds bit 4; column 1, mirrored, holds bits 0 to 3 from the
    # switches up. A MIM must be 1.34 um from another net's plate, so column 1
    # opens its row gap wherever the bit changes.
    global mim
    set x0 [lindex $unit_x 0]
    set x1 [lindex $unit_x 1]
    lassign $mim(patch) patch1 patch2
    lassign $mim(strip) strip1 strip2
    set bits1 {0 1 1 2 2 2 2 3 3 3 3 3 3 3 3}
    set gap 0
    for {set row 0} {$row < 16} {incr row} {
        set y0($row) [expr {$array_y + 1.2 + $row * $unit_dy}]
        mim $x0 $y0($row) 0
        if {$row > 0 && $row < 15 && [lindex $bits1 $row] != [lindex $bits1 [expr {$row - 1}]]} {
            set gap [expr {$gap + 0.7}]
        }
        if {$row < 15} {
            set y1($row) [expr {$y0($row) + $gap}]
            mim $x1 $y1($row) 1
        }
    }

    # plates joined within a bit
    lassign $mim(plate) plate1 - plate2 plate_top
    for {set row 0} {$row < 15} {incr row} {
        rect metal3 [expr {$x0 + $plate1}] [expr {$y0($row) + $plate_top}] \
                    [expr {$x0 + $plate2}] [expr {$y0([expr {$row + 1}]) - $plate_top}]
        if {$row < 14 && [lindex $bits1 $row] == [lindex $bits1 [expr {$row + 1}]]} {
            rect metal3 [expr {$x1 - $plate2}] [expr {$y1($row) + $plate_top}] \
                        [expr {$x1 - $plate1}] [expr {$y1([expr {$row + 1}]) - $plate_top}]
        }
    }

    # top plate bars to the strap and the node bar
    set top [expr {$y0(15) + 0.8}]
    set step [expr {$switch_n - 0.6}]
    set bar0 [expr {$x0 + ($patch1 + $patch2) / 2.0}]
    set bar1 [expr {$x1 - ($patch1 + $patch2) / 2.0}]
    rect metal4 [expr {$x0 + $patch1}] [expr {$array_y - 0.2}] [expr {$x0 + $patch2}] $top
    rect metal4 [expr {$bar0 - 0.25}] $::node_bar [expr {$bar0 + 0.25}] $array_y
    rect metal4 [expr {$x1 - $patch2}] [expr {$array_y - 0.2}] [expr {$x1 - $patch1}] $top
    rect metal4 [expr {$bar1 - 0.25}] [expr {$step - 0.25}] [expr {$bar1 + 0.25}] $array_y
    rect metal4 5.25 [expr {$step - 0.25}] [expr {$bar1 + 0.25}] [expr {$step + 0.25}]
    rect metal4 5.25 $::node_bar 5.75 [expr {$step + 0.25}]
    foreach x [list $bar0 5.5] {
        via3 $x $::node_bar h
        via3 $x [expr {$switch_p + 0.21}] h
    }

    # bit lanes between the columns, bit 1 nearest column 1
    set lane_x [expr {$x1 - $strip2 - 0.3 - 0.17}]
    foreach bit {1 2 3} first {1 3 7} last {2 6 14} drop {1.55 2.35 3.15} {
        set centre [expr {$lane_x - ($bit - 1) * 0.64}]
        set stack($bit) [expr {$array_y - $drop}]
        rect metal4 [expr {$centre - 0.17}] [expr {$stack($bit) - 0.17}] [expr {$centre + 0.17}] [expr {$y1($last) + 0.5}]
        for {set row $first} {$row <= $last} {incr row} {
            rect metal4 [expr {$centre - 0.17}] [expr {$y1($row) - 0.5}] [expr {$x1 - $strip1}] [expr {$y1($row) + 0.5}]
        }
        set target($bit) $centre
    }
    set target(0) [expr {$x1 - [lindex $mim(plate) 2] + 0.55}]
    set target(4) [lindex $switch_x 4]
    set stack(0) [expr {$array_y - 0.35}]
    set stack(4) $stack(0)

    # Drains to the plates. The steps are ordered (bits 3 and 2, then 1, then
    # 0) so that no two lines cross.
    foreach bit {3 2 1 0} rise {0.95 0.95 1.45 1.95} {
        set jog [expr {$switch_n + $rise}]
        vline metal2 $drain($bit) $mid($bit) $jog
        hline metal2 $jog $drain($bit) $target($bit)
        vline metal2 $target($bit) $jog $stack($bit)
        if {$bit == 0} {
            rect metal3 [expr {$target(0) - 0.4}] [expr {$array_y - 0.6}] [expr {$target(0) + 0.4}] [expr {$array_y + 0.1}]
            via2 $target(0) $stack(0)
        } else {
            stack $target($bit) $stack($bit)
        }
    }
    vline metal2 $target(4) $mid(4) $stack(4)
    rect metal3 [expr {$target(4) - 0.4}] [expr {$array_y - 0.6}] [expr {$target(4) + 0.4}] [expr {$array_y + 0.1}]
    via2 $target(4) $stack(4)
}

proc mim {x y mirrored} {
    lassign $::frame ox oy sy
    set orientation [expr {$sy > 0 ? ($mirrored ? "h" : "0") : ($mirrored ? "180" : "v")}]
    box values 0 0 0 0
    getcell mim_unit $orientation child 0 0 parent [internal [expr {$ox + $x}]] [internal [expr {$oy + $sy * $y}]]
}

# ---------------------------------------------------------------------------
# injection switch group, symmetric about the axis
# ---------------------------------------------------------------------------

proc group {stage column x0} {
    global track
    set x1 [expr {$x0 + 3.0}]
    set xm [expr {$x0 + 1.5}]
    set frame_keep $::frame
    set ::frame {0 0 1}

    # devices, top to bottom
    set rows {
        a_end    inj_series 90  5.24
        s_mid    inj_series 270 2.76
        bridge_u inj_bridge 90  0.76
        bridge_l inj_bridge 90  -0.76
        t_mid    inj_series 270 -2.76
        b_end    inj_series 90  -5.24
    }
    foreach {role cell orientation y} $rows {
        set stripe($role) [turned $cell $orientation $xm $y]
    }

    # stripe nets, lowest first, and lanes
    set nets(a_end)    {s a s a s}
    set nets(s_mid)    {s t s t s}
    set nets(bridge_u) {b a b}
    set nets(bridge_l) {a b a}
    set nets(t_mid)    {t s t s t}
    set nets(b_end)    {t b t b t}
    set lane(s) [expr {$x0 + 0.45}]
    set lane(a) [expr {$x0 + 1.15}]
    set lane(b) [expr {$x0 + 1.85}]
    set lane(t) [expr {$x0 + 2.55}]
    foreach role [array names nets] {
        foreach y $stripe($role) net $nets($role) {
            mcon $lane($net) $y h
            rect metal1 [expr {$lane($net) - 0.16}] [expr {$y - 0.13}] [expr {$lane($net) + 0.16}] [expr {$y + 0.13}]
            via1 $lane($net) $y h
            lappend span($net) $y
        }
    }
    lappend span(a) [lindex $track $stage]
    lappend span(b) [expr {-[lindex $track $stage]}]
    foreach net {a b s t} {
        set ys [lsort -real $span($net)]
        vline metal2 $lane($net) [lindex $ys 0] [lindex $ys end]
    }
    via2 $lane(a) [lindex $track $stage]
    via2 $lane(b) [expr {-[lindex $track $stage]}]
    tap a$stage $lane(a)
    tap b$stage $lane(b)

    # INJ heads right, SEG heads left
    rect metal1 [expr {$x1 + 0.16}] -6.25 [expr {$x1 + 0.39}] 6.25
    set seg_x [expr {$x0 - 0.275}]
    rect locali [expr {$seg_x - 0.085}] -3.8 [expr {$seg_x + 0.085}] 3.8
    rect metal1 [expr {$x0 - 0.39}] -3.8 [expr {$x0 - 0.16}] 3.8
    foreach role {a_end s_mid bridge_u bridge_l t_mid b_end} {
        lassign [lindex $stripe($role) 0] low
        lassign [lindex $stripe($role) end] high
        if {$role eq "s_mid" || $role eq "t_mid"} {
            rect poly [expr {$x0 - 0.44}] [expr {$low + 0.11}] [expr {$x0 - 0.11}] [expr {$high - 0.11}]
            rect locali [expr {$seg_x - 0.085}] [expr {$low + 0.11}] [expr {$seg_x + 0.085}] [expr {$high - 0.11}]
        } else {
            set end [expr {$role eq "bridge_u" || $role eq "bridge_l" ? $xm + 0.75 : $x1}]
            rect poly [expr {$end + 0.11}] [expr {$low + 0.11}] [expr {$end + 0.44}] [expr {$high - 0.11}]
            rect locali [expr {$end + 0.19}] [expr {$low + 0.11}] [expr {$end + 0.36}] [expr {$high - 0.11}]
            rect metal1 [expr {$end + 0.16}] [expr {$low + 0.11}] [expr {$end + 0.39}] [expr {$high - 0.11}]
            if {$end != $x1} {
                set mid [expr {($low + $high) / 2.0}]
                rect metal1 [expr {$end + 0.16}] [expr {$mid - 0.115}] [expr {$x1 + 0.39}] [expr {$mid + 0.115}]
            }
        }
    }

    if {$stage != 0} {
        # dummy gates: SEG to own rails, INJ to the next column's
        foreach sign {1 -1} {
            set ::frame [list 0 0 $sign]
            rect metal1 [expr {$x0 - 0.39}] 3.3 [expr {$x0 - 0.16}] [lindex $::vss_rail 1]
            rect metal1 [expr {$column + 5.9}] [lindex $::vss_rail 0] [expr {$seg_x + 0.1}] [lindex $::vss_rail 1]
            rect metal1 [expr {$x1 + 0.16}] [lindex $::vss_rail 0] [expr {$column + $::pitch + 0.7}] [lindex $::vss_rail 1]
        }
    }
    set ::frame $frame_keep
}

# ---------------------------------------------------------------------------
# assembly
# ---------------------------------------------------------------------------

for {set stage 0} {$stage < 4} {incr stage} {
    set x [column_x $stage]
    foreach side {a b} sign {1 -1} shift [list 0 $glide] {
        set frame [list [expr {$x + $shift}] 0 $sign]
        slice $side $stage
        bank
    }
    set frame [list $x 0 1]
    group $stage $x [expr {$x + $group_x}]
}

# Node tracks stop at their outermost vias. Run to the full length, their
# stubs added 2 to 3 fF a node and loaded the stages unequally.
set frame {0 0 1}
foreach index {0 1 2 3} y $track {
    foreach side {a b} sign {1 -1} {
        set xs [lsort -real $taps($side$index)]
        set ends($side$index) [list [lindex $xs 0] [lindex $xs end]]
        hline metal3 [expr {$sign * $y}] [lindex $xs 0] [lindex $xs end] $width
    }
}

# dummies on VSS, full length
set right [expr {3 * $pitch + $group_x + 2.8}]
hline metal3 $dummy -0.6 $right $width
hline metal3 [expr {-$dummy}] -0.6 $right $width

# Shield on VSS over the run that a0 and a3 (b0 and b3) share, tied to the
# dummy past the ends of the outer tracks. The coupling between these two
# speeds stage 0 and slows stage 3.
set shield_y [expr {([lindex $track 0] + [lindex $track 3]) / 2.0}]
set tie_x [expr {max([lindex $ends(a3) 1], [lindex $ends(b3) 1], [lindex $ends(a1) 1], [lindex $ends(b1) 1]) + 0.8}]
foreach side {a b} sign {1 -1} {
    set start [expr {max([lindex $ends(${side}0) 0], [lindex $ends(${side}3) 0])}]
    hline metal3 [expr {$sign * $shield_y}] $start $tie_x 0.3
    vline metal3 $tie_x [expr {$sign * $shield_y}] [expr {$sign * $dummy}] 0.3
}

# ---------------------------------------------------------------------------
# supplies and band inputs along the left edge
# ---------------------------------------------------------------------------

set edge(VSS) -1.0
set edge(VR)  -1.5
for {set bit 0} {$bit < 5} {incr bit} { set edge(BAND$bit) [expr {-2.0 - 0.5 * $bit}] }
set rail_y(VSS) [expr {([lindex $bank_vss 0] + [lindex $bank_vss 1]) / 2.0}]
set rail_y(VR)  [expr {([lindex $vr_rail 0] + [lindex $vr_rail 1]) / 2.0}]
for {set bit 0} {$bit < 5} {incr bit} { set rail_y(BAND$bit) [lindex $band_y $bit] }
foreach name [array names edge] {
    set y $rail_y($name)
    vline metal2 $edge($name) [expr {-$y}] $y 0.3
    via1 $edge($name) $y h
    via1 $edge($name) [expr {-$y}] h
}

# ---------------------------------------------------------------------------
# port labels
# ---------------------------------------------------------------------------

proc port_label {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
}

foreach name [array names edge] { port_label $name metal2 $edge($name) 0 }
foreach index {0 1 2 3} y $track {
    port_label a$index metal3 [lindex $ends(a$index) 0] $y
    port_label b$index metal3 [lindex $ends(b$index) 0] [expr {-$y}]
}
set x0 [column_x 0]
port_label START metal1 [expr {$x0 + $centre(s) + 0.75}] [expr {$n_top + 0.275}]
port_label INJ   metal1 [expr {$x0 + $group_x + 3.275}] 0
port_label SEG   metal1 [expr {$x0 + $group_x - 0.275}] 0

# ---------------------------------------------------------------------------
# output
# ---------------------------------------------------------------------------

select top cell
expand
gds write $out/hp_osc.gds
quit -noprompt
