# =============================================================================
# periphery.tcl   Ring-level devices of the sub-ring in Magic
# =============================================================================
#
# subring_periphery ?directory? draws the flat cell subring_periphery and
# saves its .mag there.  The origin is at the lower left corner.
# Pins are metal2, 0.30 um tall, centred on these heights (um):
#
#   right edge            left edge
#   nbias       1.10      ibias       1.90
#   aux_head    1.90      stop        2.70
#   aux_foot    2.70      en1         3.50
#   en1         3.50      en2         4.30
#   hold0       4.30      seg0        5.10
#   seg0        5.10      seg1        5.90
#   seg1        5.90      seg2        6.70
#   seg2        6.70      trim0       7.50
#   seg0_n      7.50      trim1       8.30
#   seg1_n      8.30      trim2       9.10
#   seg2_n      9.10      band0       9.90
#   band0_n     9.90      band1      10.70
#   band1_n    10.70      band2      11.50
#   band2_n    11.50      trim3      13.10
#   vtrim      12.30      trim4      13.90
#
# The cell is 95.20 um wide and 20.40 um tall.  VSS is metal1 from 0 to
# 0.70 um and VDD metal1 from 19.70 to 20.40 um, both the full width.

proc subring_periphery {{directory .}} {

    # ---------------------------------------------------------------------
    # Floor plan
    # ---------------------------------------------------------------------
    set height   20.4
    set nbottom  1.0
    set ptop     19.5
    set rtop     15.3
    set start    32.6
    set slots {
        net1 0      nbias 0     ibias 1     aux_head 1  stop 2      aux_foot 2
        en1 3       en2 4       en2_n 4     stop_nand 4 hold0 4     seg0 5
        seg1 6      seg2 7      trim0 8     trim0_n 8   seg0_n 8    trim1 9
        trim1_n 9   seg1_n 9    trim2 10    trim2_n 10  seg2_n 10   band0 11
        band0_n 11  band1 12    band1_n 12  band2 13    band2_n 13  run 14
        stop_mid 14 en1_n 14    vtrim 14    trim3 15    trim3_n 15  trim4 16
        trim4_n 16  run_n 17
    }
    set inputs  {ibias stop en1 en2 seg0 seg1 seg2 trim0 trim1 trim2 band0 band1 band2 trim3 trim4}
    set outputs {nbias aux_head aux_foot en1 hold0 seg0 seg1 seg2 seg0_n seg1_n seg2_n
                 band0_n band1_n band2_n vtrim}
    array set reach {}

    # ---------------------------------------------------------------------
    # Drawing helpers
    # ---------------------------------------------------------------------
    set rect {{layer x1 y1 x2 y2} {
        box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 200)}}]
        paint $layer
    }}
    set track {{net} {
        upvar slots slots
        expr {1.1 + 0.8 * [dict get $slots $net]}
    }}
    set via1 {{x y} {
        upvar rect rect
        apply $rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }}
    set via2 {{x y} {
        upvar rect rect
        apply $rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }}

    # Metal2 from a metal1 pad at y to the net's track, ending in via2
    set stub {{net x y} {
        upvar rect rect via1 via1 via2 via2 track track reach reach slots slots
        set yt [apply $track $net]
        apply $rect metal1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.2}]
        apply $via1 $x $y
        apply $rect metal2 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.25}] \
            [expr {$x + 0.15}] [expr {max($y, $yt) + 0.25}]
        apply $via2 $x $yt
        lappend reach($net) $x
    }}

    # Kit device with its origin at (x, y)
    set place {{cell x y {orient {}}} {
        box values [expr {round($x * 200)}] [expr {round($y * 200)}] \
            [expr {round($x * 200)}] [expr {round($y * 200)}]
        getcell $cell {*}$orient child 0 0
        set bounds [box values]
        select clear
        return $bounds
    }}

    # One transistor on the N row (side n) or the P row (side p), returning
    # its diffusion's bottom and top.  A trial copy gives the bounds, which
    # are the poly ends of an N device but the well of a P device, 0.31 um
    # above its diffusion.
    set device {{gen w x side} {
        upvar place place nbottom nbottom ptop ptop
        set pads [expr {$side eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$gen \
            w $w l 0.15 nf 1 guard 0 {*}$pads]
        snap internal
        box values 0 0 0 0
        getcell $cell child 0 0
        lassign [box values] - low - high
        delete
        if {$side eq "n"} {
            set y [expr {round(($nbottom - 0.13) * 200 - $low) / 200.0}]
            set bottom [expr {$y + $low / 200.0 + 0.13}]
            apply $place $cell $x $y
            return [list $bottom [expr {$bottom + $w}]]
        }
        set y [expr {round(($ptop + 0.31) * 200 - $high) / 200.0}]
        set top [expr {$y + $high / 200.0 - 0.31}]
        apply $place $cell $x $y
        return [list [expr {$top - $w}] $top]
    }}

    # One column: an N device below, a P device above, either may be empty.
    # Each is {generator width gate left right}.  A net shared by both
    # devices at the same place gets one wire between them.
    set column {{x nspec pspec} {
        upvar rect rect via1 via1 via2 via2 track track reach reach device device \
            place place height height nbottom nbottom ptop ptop slots slots
        set wires {}
        set gates {}
        foreach side {n p} spec [list $nspec $pspec] {
            if {$spec eq ""} continue
            lassign $spec gen w gate left right
            lassign [apply $device $gen $w $x $side] bottom top
            foreach net [list $left $right] sx [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
                if {$net eq "VSS"} {
                    apply $rect metal1 [expr {$sx - 0.115}] 0.35 [expr {$sx + 0.115}] [expr {$bottom + 0.1}]
                } elseif {$net eq "VDD"} {
                    apply $rect metal1 [expr {$sx - 0.115}] [expr {$top - 0.1}] \
                        [expr {$sx + 0.115}] [expr {$height - 0.35}]
                } else {
                    dict lappend wires [list metal2 $sx $net] [expr {($bottom + $top) / 2.0}]
                }
            }
            set pad [expr {$side eq "n" ? $top + 0.275 : $bottom - 0.32}]
            dict set gates $side [list $gate $pad]
        }

        # Gates: a shared gate or the N gate wires on the left, a P gate of
        # its own on the right
        set split [expr {[dict size $gates] == 2 &&
            [lindex [dict get $gates n] 0] ne [lindex [dict get $gates p] 0]}]
        dict for {side gate} $gates {
            lassign $gate net pad
            set gx [expr {$side eq "p" && $split ? $x + 0.8 : $x - 0.8}]
            apply $rect metal1 [expr {min($x - 0.145, $gx - 0.13)}] [expr {$pad - 0.115}] \
                [expr {max($x + 0.145, $gx + 0.13)}] [expr {$pad + 0.115}]
            dict lappend wires [list metal1 $gx $net] $pad
        }

        # Wires to the tracks, which must not overlap at one x
        set spans {}
        dict for {key ys} $wires {
            lassign $key layer wx net
            set yt [apply $track $net]
            set low [expr {min($yt, [tcl::mathfunc::min {*}$ys])}]
            set high [expr {max($yt, [tcl::mathfunc::max {*}$ys])}]
            foreach span [dict keys $spans] {
                lassign $span olayer ox
                lassign [dict get $spans $span] olow ohigh
                if {$olayer eq $layer && $ox == $wx && $low < $ohigh + 0.6 && $olow < $high + 0.6} {
                    error "wires overlap at x $wx"
                }
            }
            dict set spans $key [list $low $high]
            if {$layer eq "metal2"} {
                foreach y $ys {
                    apply $rect metal1 [expr {$wx - 0.145}] [expr {$y - 0.2}] [expr {$wx + 0.145}] [expr {$y + 0.2}]
                    apply $via1 $wx $y
                }
                apply $rect metal2 [expr {$wx - 0.15}] [expr {$low - 0.25}] [expr {$wx + 0.15}] [expr {$high + 0.25}]
            } else {
                apply $rect metal1 [expr {$wx - 0.13}] [expr {$low - 0.23}] [expr {$wx + 0.13}] [expr {$high + 0.23}]
                apply $via1 $wx $yt
                apply $rect metal2 [expr {$wx - 0.15}] [expr {$yt - 0.25}] [expr {$wx + 0.15}] [expr {$yt + 0.25}]
            }
            apply $via2 $wx $yt
            lappend reach($net) $wx
        }
        return $split
    }}

    # ---------------------------------------------------------------------
    # Draft cell, flattened at the end
    # ---------------------------------------------------------------------
    set savedsnap [snap]
    foreach name {subring_periphery subring_periphery_draft} {
        if {[cellname list exists $name] ne "0"} {cellname delete $name}
    }
    cellname create subring_periphery_draft
    load subring_periphery_draft
    snap internal

    # ---------------------------------------------------------------------
    # Capacitors: trim filter and bias decoupling, bottom plates on VSS
    # ---------------------------------------------------------------------
    set xct  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
    set xdec [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15 l 15]
    snap internal
    apply $place $xct 6.83 6.1 h
    apply $place $xdec 22.69 8.6 h
    foreach cx {3.83 9.83 17.69 27.69} {
        apply $rect metal3 [expr {$cx - 0.5}] 0.05 [expr {$cx + 0.5}] 1.5
        apply $rect metal2 [expr {$cx - 0.3}] 0.1 [expr {$cx + 0.3}] 0.6
        apply $via1 $cx 0.35
        apply $via2 $cx 0.35
    }

    # The trim capacitor's plate reaches vtrim in metal4 over the decoupling
    # capacitor, whose own plate meets ibias at its foot
    apply $rect metal4 5.83 8.0 7.83 18.6
    apply $rect metal4 26.0 1.5 [expr {$start + 0.8}] 2.3
    apply $rect via3 [expr {$start + 0.34}] 1.74 [expr {$start + 0.66}] 2.06
    lappend reach(ibias) [expr {$start + 0.5}]

    # ---------------------------------------------------------------------
    # Transistors
    # ---------------------------------------------------------------------
    # XMEN2 (4 um), XMEN2P (8 um) and XMAH (4 um) are drawn as parallel
    # devices of 2 um each to keep the rows low.
    set nfet nfet_01v8
    set pfet pfet_01v8
    set columns [list \
        [list "$nfet 0.42 en2 VSS en2_n"           "$pfet 1 en2 VDD en2_n"] \
        [list "$nfet 0.42 en2_n VSS run"           "$pfet 2 en2_n net1 VDD"] \
        [list "$nfet 0.42 stop VSS run"            "$pfet 2 stop net1 run"] \
        [list "$nfet 0.42 run VSS run_n"           "$pfet 1 run VDD run_n"] \
        [list "$nfet 2 run ibias nbias"            "$pfet 2 run_n ibias nbias"] \
        [list "$nfet 2 run ibias nbias"            "$pfet 2 run_n ibias nbias"] \
        [list "$nfet 1 run_n VSS nbias"            "$pfet 2 run_n ibias nbias"] \
        [list "nfet_01v8_lvt 2 ibias ibias VSS"    "$pfet 2 run_n ibias nbias"] \
        [list "$nfet 0.84 stop stop_mid stop_nand" "$pfet 1 stop VDD stop_nand"] \
        [list "$nfet 0.84 en1 stop_mid VSS"        "$pfet 1 en1 VDD stop_nand"] \
        [list "$nfet 0.42 stop_nand VSS hold0"     "$pfet 1 stop_nand VDD hold0"] \
        [list "$nfet 0.42 en1 VSS en1_n"           "$pfet 1 en1 VDD en1_n"] \
        [list "$nfet 2 en1 VSS aux_foot"           ""] \
        [list ""                                   "$pfet 2 en1_n VDD aux_head"] \
        [list ""                                   "$pfet 2 en1_n VDD aux_head"] \
    ]
    foreach k {0 1 2 3 4} {
        lappend columns [list "$nfet 0.42 trim$k VSS trim${k}_n" "$pfet 1 trim$k VDD trim${k}_n"]
    }
    set x [expr {$start + 1.7}]
    foreach col $columns {
        set wide [apply $column $x {*}$col]
        set x [expr {$x + ($wide ? 2.4 : 1.7)}]
    }

    # ---------------------------------------------------------------------
    # R-2R trim ladder, tops aligned below the P row
    # ---------------------------------------------------------------------
    set ladder {
        XRT 10 XRL0 10 XRS0 5 XRL1 10 XRS1 5 XRL2 10 XRS2 5 XRL3 10 XRS3 5 XRL4 10
    }
    set rx [expr {$x - 0.2}]
    foreach {name length} $ladder {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $length guard 0]
        snap internal
        apply $place $cell $rx [expr {$rtop - $length / 2.0 - 2.08}]
        dict set at $name $rx
        set rx [expr {$rx + 1.3}]
    }

    # Ladder nodes
    set rbottom [expr {$rtop - 14.16}]
    set top {{names} {
        upvar rect rect at at rtop rtop
        apply $rect metal1 [expr {[dict get $at [lindex $names 0]] - 0.125}] [expr {$rtop - 0.6}] \
            [expr {[dict get $at [lindex $names end]] + 0.125}] [expr {$rtop - 0.03}]
    }}
    apply $top {XRT XRS0}
    apply $top {XRS1 XRS2}
    apply $top {XRS3 XRL4}
    foreach {first last} {XRS0 XRS1 XRS2 XRS3} {
        set x1 [dict get $at $first]
        set x2 [dict get $at $last]
        apply $rect metal1 [expr {$x1 - 0.125}] [expr {$rbottom + 0.03}] [expr {$x2 + 0.125}] [expr {$rbottom + 0.6}]
        foreach bx [list $x1 $x2] {
            apply $rect metal1 [expr {$bx - 0.125}] [expr {$rbottom + 0.03}] [expr {$bx + 0.125}] [expr {$rtop - 8.6}]
        }
    }
    set xrt [dict get $at XRT]
    apply $rect metal1 [expr {$xrt - 0.125}] 0.35 [expr {$xrt + 0.125}] [expr {$rbottom + 0.6}]
    foreach {name net end} {
        XRL0 trim0_n bottom  XRL1 trim1_n top  XRL2 trim2_n bottom
        XRL3 trim3_n top     XRL4 trim4_n bottom  XRS3 vtrim top
    } {
        set y [expr {$end eq "top" ? $rtop - 1.08 : $rbottom + 1.08}]
        apply $stub $net [dict get $at $name] $y
    }

    # vtrim drops from metal4 beside the ladder
    set xv [expr {$rx - 0.5}]
    apply $rect metal4 5.83 17.6 [expr {$xv + 0.5}] 18.6
    apply $rect metal4 [expr {$xv - 0.5}] 11.9 [expr {$xv + 0.5}] 18.6
    apply $rect via3 [expr {$xv - 0.16}] 12.14 [expr {$xv + 0.16}] 12.46
    lappend reach(vtrim) $xv

    # ---------------------------------------------------------------------
    # Segment and band inverters
    # ---------------------------------------------------------------------
    set x [expr {$rx + 1.2}]
    foreach name {seg0 seg1 seg2 band0 band1 band2} {
        apply $column $x "$nfet 1 $name VSS ${name}_n" "$pfet 2.5 $name VDD ${name}_n"
        set x [expr {$x + 1.7}]
    }
    set xr $x
    set width [expr {$xr + 0.6}]

    # ---------------------------------------------------------------------
    # Pins, tracks, rails and well
    # ---------------------------------------------------------------------
    foreach net $inputs {
        set y [apply $track $net]
        apply $rect metal2 0 [expr {$y - 0.15}] [expr {$start + 0.2}] [expr {$y + 0.15}]
        apply $via2 $start $y
        lappend reach($net) $start
        apply $rect metal2 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
        label $net c metal2
    }
    foreach net $outputs {
        set y [apply $track $net]
        apply $rect metal2 [expr {$xr - 0.2}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        apply $via2 $xr $y
        lappend reach($net) $xr
        apply $rect metal2 [expr {$width - 0.3}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        label $net c metal2
    }
    foreach net [array names reach] {
        set y [apply $track $net]
        apply $rect metal3 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}] [expr {$y - 0.17}] \
            [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}] [expr {$y + 0.17}]
    }

    apply $rect nwell 0 16.3 $width $height
    foreach {net y1 y2 diff contact} [list VSS 0 0.7 psd psc VDD [expr {$height - 0.7}] $height nsd nsc] {
        set yc [expr {($y1 + $y2) / 2.0}]
        apply $rect $diff 0.2 [expr {$yc - 0.16}] [expr {$width - 0.2}] [expr {$yc + 0.16}]
        apply $rect locali 0.2 [expr {$yc - 0.16}] [expr {$width - 0.2}] [expr {$yc + 0.16}]
        apply $rect $contact 0.33 [expr {$yc - 0.085}] [expr {$width - 0.33}] [expr {$yc + 0.085}]
        apply $rect mcon 0.33 [expr {$yc - 0.085}] [expr {$width - 0.33}] [expr {$yc + 0.085}]
        apply $rect metal1 0 $y1 $width $y2
        apply $rect metal1 0 $y1 0.3 $y2
        label $net c metal1
    }

    # ---------------------------------------------------------------------
    # Flatten and save
    # ---------------------------------------------------------------------
    flatten subring_periphery
    load subring_periphery
    cellname delete subring_periphery_draft
    snap {*}$savedsnap
    set here [pwd]
    cd $directory
    save subring_periphery
    cd $here
}
