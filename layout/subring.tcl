# =============================================================================
# subring.tcl   Sub-ring layout: eight stages and their periphery
# =============================================================================

set root [pwd]
set out  $root/build/layout
file mkdir $out
file delete {*}[glob -nocomplain $out/*.mag]
drc off
snap internal

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

# Every coordinate is in um and lands on the 5 nm grid.
proc rect {layer x0 y0 x1 y1} {
    if {$y0 > $y1} {set t $y0; set y0 $y1; set y1 $t}
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round($v * 200)}}]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.17}] [expr {$y - 0.14}] [expr {$x + 0.17}] [expr {$y + 0.14}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc label_at {name layer x y} {
    set x [expr {round($x * 200)}]
    set y [expr {round($y * 200)}]
    box values $x $y $x $y
    label $name c $layer
    port make
}

# -----------------------------------------------------------------------------
# Transistors and taps
# -----------------------------------------------------------------------------

# A row places devices left to right and notes where each terminal leaves
# it: the source and drain stripes on one side, the gate bar on the other.
# Nothing is painted until the channels beside the row are sized.
proc place {row x spec} {
    global devices stubs combs directs
    lassign $spec name type w l nf d g s
    if {$type in {ntap ptap}} {
        lappend devices [list $row $x $type $w]
        set net [expr {$type eq "ntap" ? "VDD" : "VSS"}]
        lappend stubs($row,sd) [list $net [expr {$x + 0.205}]]
        return [expr {$x + 0.41 + 0.5}]
    }
    lappend devices [list $row $x $type $w $l $nf $d $g $s]
    set pitch [expr {$l + 0.28}]
    for {set j 0} {$j <= $nf} {incr j} {
        set net [expr {$j % 2 ? $d : $s}]
        if {$net in $::comb_nets} {
            lappend combs($row) [list $net [expr {$x + 0.145 + $j * $pitch}]]
        } elseif {$net in $::direct_nets} {
            lappend directs($row) [list $net [expr {$x + 0.145 + $j * $pitch}] [expr {double($w) / $nf}]]
        } else {
            lappend stubs($row,sd) [list $net [expr {$x + 0.145 + $j * $pitch}]]
        }
    }
    set first [expr {$x + 0.285 + $l / 2.0}]
    set last  [expr {$first + ($nf - 1) * $pitch}]
    lappend stubs($row,g) [list $g [expr {($first + $last) / 2.0}]]
    return [expr {$x + 0.29 + $nf * $pitch + 0.3}]
}

# Draw one placed device. The gate edge sits at yg, and dir is +1 when the
# diffusion lies above it (PMOS row) or -1 when below (NMOS row); u is the
# distance from the gate edge into the diffusion.
proc ru {layer x0 a x1 b} {
    global yg dir
    rect $layer $x0 [expr {$yg + $dir * $a}] $x1 [expr {$yg + $dir * $b}]
}

proc draw_device {dev} {
    lassign $dev row x type w l nf d g s
    if {$type in {ntap ptap}} {
        set diff [expr {$type eq "ntap" ? "nsubdiff" : "psubdiff"}]
        set cont [expr {$type eq "ntap" ? "nsc" : "psc"}]
        ru $diff $x 0 [expr {$x + 0.41}] $w
        ru $cont [expr {$x + 0.12}] 0.12 [expr {$x + 0.29}] [expr {$w - 0.12}]
        ru mcon [expr {$x + 0.12}] 0.12 [expr {$x + 0.29}] [expr {$w - 0.12}]
        ru li [expr {$x + 0.12}] 0.04 [expr {$x + 0.29}] [expr {$w - 0.04}]
        ru m1 [expr {$x + 0.09}] 0.06 [expr {$x + 0.32}] $w
        return
    }
    set fw [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.28}]
    set nmos [string match n* $type]
    set diff [expr {$nmos ? "ndiff" : "pdiff"}]
    set cont [expr {$nmos ? "ndc" : "pdc"}]

    # diffusion and gates
    ru $diff $x 0 [expr {$x + 0.29 + $nf * $pitch}] $fw
    for {set i 0} {$i < $nf} {incr i} {
        set px [expr {$x + 0.285 + $i * $pitch}]
        ru poly $px -0.5 [expr {$px + $l}] [expr {$fw + 0.13}]
        if {$type eq "nlvt"} {ru nfetlvt $px 0 [expr {$px + $l}] $fw}
    }

    # Source and drain stripes. A stripe on a comb net is local
    # interconnect only, with one contact under its via, because a metal1
    # stripe beside the source stripes doubles its coupling to them.
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x + 0.06 + $j * $pitch}]
        ru $cont $cx 0.06 [expr {$cx + 0.17}] [expr {$fw - 0.06}]
        ru li $cx -0.02 [expr {$cx + 0.17}] [expr {$fw + 0.02}]
        if {[expr {$j % 2 ? $d : $s}] in $::comb_nets} {
            ru mcon $cx 0.125 [expr {$cx + 0.17}] 0.295
        } elseif {[expr {$j % 2 ? $d : $s}] in $::direct_nets} {
            ru mcon $cx [expr {$fw - 0.295}] [expr {$cx + 0.17}] [expr {$fw - 0.125}]
        } else {
            ru mcon $cx 0.06 [expr {$cx + 0.17}] [expr {$fw - 0.06}]
            ru m1 [expr {$cx - 0.03}] 0 [expr {$cx + 0.2}] $fw
        }
    }

    # gate bar with its contact
    set first [expr {$x + 0.285 + $l / 2.0}]
    set last  [expr {$first + ($nf - 1) * $pitch}]
    set c0 [expr {$first - 0.085}]
    set c1 [expr {$last + 0.085}]
    ru poly [expr {min($c0 - 0.05, $first - $l / 2.0)}] -0.5 [expr {max($c1 + 0.05, $last + $l / 2.0)}] -0.17
    ru pc $c0 -0.42 $c1 -0.25
    ru mcon $c0 -0.42 $c1 -0.25
    ru li [expr {$c0 - 0.08}] -0.43 [expr {$c1 + 0.08}] -0.24
    ru m1 [expr {$c0 - 0.03}] -0.48 [expr {$c1 + 0.03}] -0.19
}

# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------

# Pack the nets of one channel onto tracks, each net on one m2 track that
# spans its terminals and its lane. Quiet nets are packed first, so they
# take the tracks nearest the devices, and the tracks either side of them
# stay empty along their length.
proc pack {spans gap} {
    set first {}
    set rest {}
    foreach span [lsort -real -index 1 $spans] {
        if {[lindex $span 0] in $::quiet} {
            lappend first $span
        } else {
            lappend rest $span
        }
    }
    set used {}
    set result {}
    foreach span [concat $first $rest] {
        lassign $span net x0 x1
        set track 0
        while {1} {
            set free 1
            foreach taken [expr {[dict exists $used $track] ? [dict get $used $track] : {}}] {
                lassign $taken t0 t1
                if {$x0 < $t1 + $gap && $t0 < $x1 + $gap} {set free 0; break}
            }
            if {$free} break
            incr track
        }
        dict lappend used $track [list $x0 $x1]
        if {$net in $::quiet} {
            dict lappend used [expr {$track + 1}] [list $x0 $x1]
            if {$track > 0} {dict lappend used [expr {$track - 1}] [list $x0 $x1]}
        }
        lappend result $net $track
    }
    return $result
}

set track_pitch 0.42

# Nets whose drains are joined by a comb inside the row
set comb_nets {ring_a ring_b vc_a vc_b}

# Band switch nodes: the drain stripe meets its plate arm through a via
# stack at the far end of the stripe, with no channel track
set direct_nets {net3 net4 net5 net6 net7 net8}

# Ring and common nodes, kept clear of their neighbours in every channel
set quiet {ring_a ring_b in_a in_b vc_a vc_b}
set lane_pitch  0.7

# Common-node lines run the whole row, so they are spread to keep their
# coupling to each other small.
set vc_pitch    1.4
set ring_pitch  2.0

# Track centre in a channel whose first track edge is at base, growing by dir
proc track_y {channel track} {
    global chan track_pitch
    lassign $chan($channel) base dir
    return [expr {$base + $dir * (0.23 + $track * $track_pitch)}]
}

# Free lane nearest to x, one m3 lane per net that joins channels or leaves
# the stage
proc take_lane {net x} {
    global lanes lane_pitch width quiet
    set slots [expr {int(($width - 1.0) / $lane_pitch)}]
    set taken [lmap v [dict values $lanes] {expr {round(($v - 0.6) / $lane_pitch)}}]
    set best -1
    foreach pass {0 1} {
        for {set i 0} {$i < $slots} {incr i} {
            if {$i in $taken} continue
            if {$pass == 0 && $net in $quiet && ([expr {$i - 1}] in $taken || [expr {$i + 1}] in $taken)} continue
            set lx [expr {0.6 + $i * $lane_pitch}]
            if {$best < 0 || abs($lx - $x) < abs($best - $x)} {set best $lx}
        }
        if {$best >= 0} break
    }
    dict set lanes $net $best

    # Quiet nets keep the lanes either side empty.
    if {$net in $quiet} {
        foreach side {-1 1} {
            set i [expr {round(($best - 0.6) / $lane_pitch) + $side}]
            if {$i >= 0 && $i < $slots && $i ni $taken} {
                dict set lanes guard_${net}_$side [expr {0.6 + $i * $lane_pitch}]
            }
        }
    }
    return $best
}

# -----------------------------------------------------------------------------
# Stage cell
# -----------------------------------------------------------------------------

# Each stage is drawn as two cells. The ring cell holds every device on a
# ring node (inverters, cross pair, pre-drivers, aux and hold devices, trim
# varactors, band switches and capacitors), so the ring wires stay short.
# The drive cell holds the output segments of the common nodes and sits
# below the common-node lines. Gap entries keep lvt gates 0.6 um clear of
# standard ones.
set ring_p {
    {tap  ntap 1.0}
    {M22  p    4    0.15 1 VDD       band_n[2]  net5}
    {M20  p    1    0.15 1 VDD       band_n[0]  net3}
    {M8   p    0.42 0.15 1 ring_a    en1        VDD}
    {M6   p    0.42 0.5  1 ring_a    aux_a      aux_head}
    {M1   p    7    0.15 2 ring_a    in_a       VDD}
    {M4   p    4.2  0.15 2 ring_a    ring_b     VDD}
    {M27  p    0.84 0.15 1 pre_a     ring_a     VDD}
    {M21  p    2    0.15 1 VDD       band_n[1]  net4}
    {tap  ntap 1.0}
    {M25  p    2    0.15 1 VDD       band_n[1]  net7}
    {M29  p    0.84 0.15 1 pre_b     ring_b     VDD}
    {M13  p    4.2  0.15 2 ring_b    ring_a     VDD}
    {M10  p    7    0.15 2 ring_b    in_b       VDD}
    {M15  p    0.42 0.5  1 ring_b    aux_b      aux_head}
    {M17  p    0.42 0.15 1 ring_b    en1        VDD}
    {M24  p    1    0.15 1 VDD       band_n[0]  net6}
    {M26  p    4    0.15 1 VDD       band_n[2]  net8}
    {tap  ntap 1.0}
}
set ring_n {
    {tap  ptap 1.0}
    {M9   n    0.42 0.15 1 ring_a    hold       VSS}
    {M7   n    0.42 0.5  1 ring_a    aux_a      aux_foot}
    {gap  0.6}
    {M3   nlvt 16   0.15 4 net1      nbias      VSS}
    {M2   nlvt 2.8  0.15 1 ring_a    in_a       net1}
    {M5   nlvt 1.68 0.15 1 ring_a    ring_b     net1}
    {gap  0.6}
    {M28  n    0.42 0.15 1 pre_a     ring_a     VSS}
    {M19  n    1.26 0.5  1 vtrim     ring_a     vtrim}
    {tap  ptap 1.0}
    {M23  n    1.26 0.5  1 vtrim     ring_b     vtrim}
    {M30  n    0.42 0.15 1 pre_b     ring_b     VSS}
    {gap  0.6}
    {M14  nlvt 1.68 0.15 1 ring_b    ring_a     net2}
    {M11  nlvt 2.8  0.15 1 ring_b    in_b       net2}
    {M12  nlvt 16   0.15 4 net2      nbias      VSS}
    {gap  0.6}
    {M16  n    0.42 0.5  1 ring_b    aux_b      aux_foot}
    {M18  n    0.42 0.15 1 ring_b    VSS        VSS}
    {tap  ptap 1.0}
}
set drive_p {
    {tap  ntap 1.0}
    {M42  p    6    0.15 2 vc_a      seg_n[2]   net13}
    {M41  p    2.52 0.15 1 net13     pre_a      VDD}
    {M37  p    2    0.15 1 vc_a      seg_n[1]   net11}
    {M36  p    0.84 0.15 1 net11     pre_a      VDD}
    {M32  p    4    0.15 1 vc_a      seg_n[0]   net9}
    {M31  p    1.68 0.15 1 net9      pre_a      VDD}
    {tap  ntap 1.0}
    {M46  p    1.68 0.15 1 net15     pre_b      VDD}
    {M47  p    4    0.15 1 vc_b      seg_n[0]   net15}
    {M51  p    0.84 0.15 1 net17     pre_b      VDD}
    {M52  p    2    0.15 1 vc_b      seg_n[1]   net17}
    {M56  p    2.52 0.15 1 net19     pre_b      VDD}
    {M57  p    6    0.15 2 vc_b      seg_n[2]   net19}
    {tap  ntap 1.0}
}
set drive_n {
    {tap  ptap 1.0}
    {M45  n    3    0.5  1 seg_n[2]  vc_a       seg_n[2]}
    {M43  n    3    0.15 1 vc_a      seg[2]     net14}
    {M44  n    2.52 0.15 1 net14     pre_a      VSS}
    {M40  n    1    0.5  1 seg_n[1]  vc_a       seg_n[1]}
    {M38  n    1    0.15 1 vc_a      seg[1]     net12}
    {M39  n    0.84 0.15 1 net12     pre_a      VSS}
    {M35  n    2    0.5  1 seg_n[0]  vc_a       seg_n[0]}
    {M33  n    2    0.15 1 vc_a      seg[0]     net10}
    {M34  n    1.68 0.15 1 net10     pre_a      VSS}
    {tap  ptap 1.0}
    {M49  n    1.68 0.15 1 net16     pre_b      VSS}
    {M48  n    2    0.15 1 vc_b      seg[0]     net16}
    {M50  n    2    0.5  1 seg_n[0]  vc_b       seg_n[0]}
    {M54  n    0.84 0.15 1 net18     pre_b      VSS}
    {M53  n    1    0.15 1 vc_b      seg[1]     net18}
    {M55  n    1    0.5  1 seg_n[1]  vc_b       seg_n[1]}
    {M59  n    2.52 0.15 1 net20     pre_b      VSS}
    {M58  n    3    0.15 1 vc_b      seg[2]     net20}
    {M60  n    3    0.5  1 seg_n[2]  vc_b       seg_n[2]}
    {tap  ptap 1.0}
}

# Band capacitors: width, the ring node on the top plate, the switch node
# Band capacitors of each half: width, the switch node on the bottom plate,
# offset from the outer edge of the cell, and row. The second row sits over
# the small capacitor, and its plate arm passes inside the first row at
# least 1.34 um from the other plates.
set caps_a {{4.5 net5 0.8 0} {2.25 net3 6.9 0} {3.2 net4 8.3 1}}
set caps_b {{4.5 net8 0.8 0} {2.25 net6 6.9 0} {3.2 net7 8.3 1}}
set cap_rise 3.85

# Rails and buses run the width of their cell on one channel. Nets listed
# as bottom or top leave the cell on a metal3 lane through that edge.
set ring_cell {
    name    subring_ring
    p       ring_p
    n       ring_n
    caps    {caps_a caps_b}
    bus     {C0 {VSS aux_foot vtrim} C1n {nbias} C1p {en1 band_n[0] band_n[1] band_n[2]} C2 {VDD aux_head}}
    bottom  {ring_a ring_b in_a in_b aux_a aux_b hold pre_a pre_b}
    top     {}
}
set drive_cell {
    name    subring_drive
    p       drive_p
    n       drive_n
    caps    {}
    bus     {C0 {VSS seg_n[0] seg_n[1] seg_n[2]} C1n {seg[0] seg[1] seg[2]} C1p {} C2 {VDD}}
    bottom  {}
    top     {pre_a pre_b vc_a vc_b}
}
set channel_of {n,sd C0 n,g C1n p,g C1p p,sd C2}

# Draw one cell of a stage at least min_width wide. Lanes given in preset
# are taken first, so that a net meets its partner cell on the same lane.
proc stage_cell {cell min_width preset} {
    global devices stubs combs directs lanes width chan track_pitch channel_of yg dir
    set devices {}
    array unset stubs
    array unset combs
    array unset directs
    set lanes $preset
    set bus    [dict get $cell bus]
    set bottom [dict get $cell bottom]
    set top    [dict get $cell top]
    set external [concat $bottom $top]
    set caps_a {}
    set caps_b {}
    if {[llength [dict get $cell caps]]} {
        lassign [dict get $cell caps] group_a group_b
        set caps_a [set ::$group_a]
        set caps_b [set ::$group_b]
    }

    # plan both rows
    foreach row {p n} {
        set x 0.6
        foreach spec [set ::[dict get $cell $row]] {
            if {[lindex $spec 0] eq "gap"} {
                set x [expr {$x + [lindex $spec 1]}]
            } else {
                set x [place $row $x $spec]
            }
        }
        set row_end($row) $x
    }
    set width [expr {max(ceil(max($row_end(p), $row_end(n)) + 0.6), $min_width)}]

    # channels each net appears in, and the stub abscissae
    set where {}
    foreach key [array names stubs] {
        set channel [dict get $channel_of $key]
        foreach stub $stubs($key) {
            lassign $stub net x
            dict lappend xs $channel,$net $x
            if {![dict exists $where $net] || $channel ni [dict get $where $net]} {
                dict lappend where $net $channel
            }
        }
    }

    # band capacitor groups either side of the middle, above the rows
    set cap_x {}
    foreach cap $caps_a {
        lassign $cap w net x row
        dict set cap_x $net $x
        dict set cap_arm $net [expr {$row ? $x + $w - 0.35 : $x + $w / 2.0}]
    }
    foreach cap $caps_b {
        lassign $cap w net x row
        dict set cap_x $net [expr {$width - $x - $w}]
        dict set cap_arm $net [expr {$row ? $width - $x - $w + 0.35 : $width - $x - $w / 2.0}]
    }

    # Lanes: plate arms under their capacitors first, then quiet nets at
    # the middle of their terminals, then the rest.
    foreach row [array names combs] {
        foreach item $combs($row) {dict lappend xs comb,[lindex $item 0] [lindex $item 1]}
    }
    set nets [lsort [dict keys $where]]
    set nets [concat [lmap net $nets {expr {$net in $::quiet ? $net : [continue]}}] \
                     [lmap net $nets {expr {$net in $::quiet ? [continue] : $net}}]]
    set cap_nets [lmap cap [concat $caps_a $caps_b] {lindex $cap 1}]
    foreach net [concat $cap_nets [lmap net $nets {expr {$net in $::quiet ? $net : [continue]}}] \
                        [lmap net $nets {expr {$net in $::quiet ? [continue] : $net}}]] {
        if {[dict exists $lanes $net]} continue
        if {$net in $cap_nets} {
            set w [lindex [lsearch -inline -index 1 [concat $caps_a $caps_b] $net] 0]
            set cx [dict get $cap_x $net]
            set lx [take_lane $net [dict get $cap_arm $net]]
            if {$lx < $cx + 0.3 || $lx > $cx + $w - 0.3} {error "no lane under capacitor $net"}
            foreach other [concat $caps_a $caps_b] {
                lassign $other ow onet ox orow
                set ocx [dict get $cap_x $onet]
                if {$orow == 0 && $onet ne $net && $lx + 0.17 > $ocx - 1.34 && $lx - 0.17 < $ocx + $ow + 1.34} {
                    error "lane of $net too close to capacitor $onet"
                }
            }
        } elseif {[llength [dict get $where $net]] > 1 || $net in $external} {
            set points {}
            dict for {key x} $xs {
                if {[lindex [split $key ,] 1] eq $net} {lappend points {*}$x}
            }
            take_lane $net [expr {[::tcl::mathfunc::max {*}$points] / 2.0 + [::tcl::mathfunc::min {*}$points] / 2.0}]
        }
    }

    # tracks
    foreach channel {C0 C1n C1p C2} {
        set spans {}
        foreach key [dict keys $xs $channel,*] {
            set net [lindex [split $key ,] 1]
            set pts [dict get $xs $key]
            if {[dict exists $lanes $net]} {lappend pts [dict get $lanes $net]}
            if {$net in [dict get $bus $channel]} {
                lappend spans [list $net 0 $width]
            } else {
                lappend spans [list $net [expr {[::tcl::mathfunc::min {*}$pts] - 0.25}] \
                                   [expr {[::tcl::mathfunc::max {*}$pts] + 0.25}]]
            }
        }
        set span($channel) $spans
        set track($channel) [pack $spans 0.3]
        set count($channel) [expr {[::tcl::mathfunc::max {*}[dict values $track($channel)]] + 1}]
    }

    # vertical stack, from the bottom edge where the outer lanes leave
    set h(C0) [expr {$count(C0) * $track_pitch}]
    set chan(C0) [list [expr {0.3 + $h(C0)}] -1]
    foreach dev $devices {
        lassign $dev row x type w l nf
        set fw [expr {$type in {ntap ptap} ? $w : double($w) / $nf}]
        if {![info exists tall($row)] || $fw > $tall($row)} {set tall($row) $fw}
    }
    set yg_n [expr {0.3 + $h(C0) + 0.35 + $tall(n)}]
    set chan(C1n) [list [expr {$yg_n + 0.8}] 1]
    set c1p_top [expr {$yg_n + 0.8 + ($count(C1n) + $count(C1p)) * $track_pitch + 0.2}]
    set chan(C1p) [list $c1p_top -1]
    set yg_p [expr {$c1p_top + 0.8}]
    set chan(C2) [list [expr {$yg_p + $tall(p) + 0.35}] 1]
    set c2_top [expr {$yg_p + $tall(p) + 0.35 + $count(C2) * $track_pitch}]
    set y_stack [expr {$c2_top + 0.3}]
    set cap_y [expr {$y_stack + 1.6}]

    # devices
    foreach dev $devices {
        if {[lindex $dev 0] eq "p"} {set yg $yg_p; set dir 1} else {set yg $yg_n; set dir -1}
        draw_device $dev
    }
    rect nwell 0 [expr {$yg_p - 0.3}] $width [expr {$yg_p + $tall(p) + 0.3}]

    # stubs from the rows to their tracks
    foreach key [array names stubs] {
        lassign [split $key ,] row side
        set channel [dict get $channel_of $key]
        set yg [expr {$row eq "p" ? $yg_p : $yg_n}]
        set dir [expr {$row eq "p" ? 1 : -1}]
        foreach stub $stubs($key) {
            lassign $stub net x
            set ty [track_y $channel [dict get $track($channel) $net]]
            if {$side eq "g"} {
                set from [expr {$yg - $dir * 0.3}]
            } else {
                set from [expr {$yg + $dir * [stub_depth $row $x]}]
            }
            rect m1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $ty
            via1 $x $ty
        }
    }

    # tracks and lanes
    foreach channel {C0 C1n C1p C2} {
        foreach item $span($channel) {
            lassign $item net x0 x1
            set ty [track_y $channel [dict get $track($channel) $net]]
            rect m2 $x0 [expr {$ty - 0.14}] $x1 [expr {$ty + 0.14}]
            set ys($net,$channel) $ty
        }
    }

    # Ring and common-node drains are joined inside the row by a metal2
    # comb near the gate edge, so they need no stubs out to the channels.
    foreach row [array names combs] {
        set yg [expr {$row eq "p" ? $yg_p : $yg_n}]
        set dir [expr {$row eq "p" ? 1 : -1}]
        set cy [expr {$yg + $dir * 0.21}]
        set by_net {}
        foreach item $combs($row) {dict lappend by_net [lindex $item 0] [lindex $item 1]}
        dict for {net xs_comb} $by_net {
            foreach x $xs_comb {via1 $x $cy}
            set lx [dict get $lanes $net]
            set x0 [expr {min([::tcl::mathfunc::min {*}$xs_comb], $lx) - 0.2}]
            set x1 [expr {max([::tcl::mathfunc::max {*}$xs_comb], $lx) + 0.2}]
            rect m2 $x0 [expr {$cy - 0.14}] $x1 [expr {$cy + 0.14}]
            set ys($net,comb_$row) $cy
            lappend comb_span($row) [list $x0 $x1]
        }
        if {[llength $comb_span($row)] == 2} {
            lassign $comb_span($row) first second
            if {[lindex $first 1] + 0.3 > [lindex $second 0] && [lindex $second 1] + 0.3 > [lindex $first 0]} {
                error "combs overlap in row $row"
            }
        }
    }
    foreach row [array names directs] {
        set yg [expr {$row eq "p" ? $yg_p : $yg_n}]
        set dir [expr {$row eq "p" ? 1 : -1}]
        foreach item $directs($row) {
            lassign $item net x fw
            set dy [expr {$yg + $dir * ($fw - 0.21)}]
            set lx [dict get $lanes $net]
            via1 $x $dy
            rect m2 [expr {min($x, $lx) - 0.2}] [expr {$dy - 0.14}] [expr {max($x, $lx) + 0.2}] [expr {$dy + 0.14}]
            set ys($net,direct) $dy
        }
    }
    dict for {net lx} $lanes {
        set tys {}
        foreach channel {C0 C1n C1p C2 comb_p comb_n direct} {
            if {[info exists ys($net,$channel)]} {
                lappend tys $ys($net,$channel)
                via2 $lx $ys($net,$channel)
            }
        }
        if {![llength $tys]} continue
        set y0 [::tcl::mathfunc::min {*}$tys]
        set y1 [::tcl::mathfunc::max {*}$tys]
        if {$net in $bottom} {set y0 0}
        if {$net in $top} {set y1 $y_stack}
        if {[dict exists $cap_x $net]} {
            set y1 [expr {$cap_y - 0.1}]
            foreach cap [concat $caps_a $caps_b] {
                if {[lindex $cap 1] eq $net} {set y1 [expr {$y1 + [lindex $cap 3] * $::cap_rise}]}
            }
        }
        if {[llength $caps_a] && $net in {ring_a ring_b}} {set y1 $y_stack}
        rect m3 [expr {$lx - 0.17}] $y0 [expr {$lx + 0.17}] $y1
        if {$net in $bottom} {label_at $net m3 $lx 0.2}
        if {$net in $top} {label_at $net m3 $lx [expr {$y_stack - 0.2}]}
    }

    # Band capacitors, ring node on the top plate. A narrow metal4 strip
    # under the plates joins them, with one finger up to each plate clear of
    # its bottom-plate lane, to keep the ring off the switch nodes.
    set height $y_stack
    if {[llength $caps_a]} {
        set height $cap_y
        foreach group [list $caps_a $caps_b] ring {ring_a ring_b} {
            set lx [dict get $lanes $ring]
            set fingers $lx
            foreach cap $group {
                lassign $cap w net x row
                set cx [dict get $cap_x $net]
                set cy [expr {$cap_y + $row * $::cap_rise}]
                set height [expr {max($height, $cy + $w + 0.2)}]
                rect m3 [expr {$cx - 0.14}] [expr {$cy - 0.14}] [expr {$cx + $w + 0.14}] [expr {$cy + $w + 0.14}]
                rect mimcap $cx $cy [expr {$cx + $w}] [expr {$cy + $w}]
                rect mimcc [expr {$cx + 0.2}] [expr {$cy + 0.2}] [expr {$cx + $w - 0.2}] [expr {$cy + $w - 0.2}]
                rect m4 [expr {$cx + 0.135}] [expr {$cy + 0.135}] [expr {$cx + $w - 0.135}] [expr {$cy + $w - 0.135}]
                if {$row} {
                    # bridge down to the plate it sits over
                    foreach other $group {
                        lassign $other ow onet ox orow
                        set ocx [dict get $cap_x $onet]
                        if {$orow == 0 && $ocx < $cx + $w && $ocx + $ow > $cx} {
                            set bx [expr {(max($cx, $ocx) + min($cx + $w, $ocx + $ow)) / 2.0}]
                            rect m4 [expr {$bx - 0.3}] [expr {$cap_y + $ow - 0.5}] [expr {$bx + 0.3}] [expr {$cy + 0.5}]
                        }
                    }
                    continue
                }
                set arm [dict get $lanes $net]
                set fx [expr {$arm - $cx > $w / 2.0 ? $cx + 0.4 : $cx + $w - 0.4}]
                rect m4 [expr {$fx - 0.2}] $y_stack [expr {$fx + 0.2}] [expr {$cap_y + 0.5}]
                lappend fingers $fx
            }
            rect m4 [expr {[::tcl::mathfunc::min {*}$fingers] - 0.2}] [expr {$y_stack - 0.2}] \
                    [expr {[::tcl::mathfunc::max {*}$fingers] + 0.2}] [expr {$y_stack + 0.2}]
            rect m3 [expr {$lx - 0.19}] [expr {$y_stack - 0.19}] [expr {$lx + 0.19}] [expr {$y_stack + 0.19}]
            rect via3 [expr {$lx - 0.16}] [expr {$y_stack - 0.16}] [expr {$lx + 0.16}] [expr {$y_stack + 0.16}]
        }
    }

    # port labels on the rails and buses
    foreach {channel nets} $bus {
        foreach net $nets {
            label_at $net m2 0.4 $ys($net,$channel)
            dict set ::bus_y [dict get $cell name] $net $ys($net,$channel)
        }
    }
    dict set ::cell_size [dict get $cell name] [list $width $height]
    dict set ::cell_lanes [dict get $cell name] $lanes
    return $width
}

# Depth of the stripe of the device placed at x (its finger width)
proc stub_depth {row x} {
    global devices
    set best 0
    foreach dev $devices {
        lassign $dev r dx type w l nf
        if {$r ne $row || $dx > $x} continue
        if {$dx >= $best} {set best $dx; set depth [expr {$type in {ntap ptap} ? $w : double($w) / $nf}]}
    }
    return $depth
}

# -----------------------------------------------------------------------------
# Row of eight stages
# -----------------------------------------------------------------------------

# Folded order keeps every ring wire within two stage pitches
set order {0 7 1 6 2 5 3 4}

# Track of each ring wire, by ring node. Coupling to a node far apart in
# phase slows the ring, so the wires beside each one should carry phases
# near its own. The table is the output of tools/ring_tracks.py for the
# spans this script prints, and holds only for today's ring cell lanes; a
# clash stops the build.
set ring_tracks {
     0 0     1 3     2 6     3 4     4 7     5 5     6 6     7 4
     8 5     9 7    10 1    11 0    12 2    13 0    14 2    15 1
}

proc stage_row {width} {
    global order track_pitch vc_pitch ring_pitch cell_size cell_lanes bus_y row_bus

    # ring cells, all in the same orientation
    foreach k $order {
        set pos [lsearch $order $k]
        set x($k) [expr {$pos * $width}]
        box values [expr {round($x($k) * 200)}] 0 [expr {round($x($k) * 200)}] 0
        getcell subring_ring child 0 0
        identify r$k
    }
    set row_end [expr {8 * $width}]
    proc lane_x {k net} {upvar x x; global cell_lanes; expr {$x($k) + [dict get $cell_lanes subring_ring $net]}}

    # ring wires, packed on tracks under the row
    set spans {}
    foreach k $order {
        set next [expr {($k + 1) % 8}]
        set pairs [expr {$k == 7 ? {ring_a in_a ring_b in_b} : {ring_a in_b ring_b in_a}}]
        foreach {from to} $pairs index [list $k [expr {$k + 8}]] {
            set x0 [lane_x $k $from]
            set x1 [lane_x $next $to]
            set ends($index) [list $x0 $x1]
            lappend spans [list $index [expr {min($x0, $x1) - 0.25}] [expr {max($x0, $x1) + 0.25}]]
        }
    }

    # Wires one stage pitch long are stretched to the length of the others,
    # so every ring node carries the same wire.
    set longest [::tcl::mathfunc::max {*}[lmap item $spans {expr {[lindex $item 2] - [lindex $item 1]}}]]
    set spans [lmap item $spans {
        lassign $item index x0 x1
        set x1 [expr {$x0 + $longest}]
        if {$x1 > $row_end} {set x0 [expr {$row_end - $longest}]; set x1 $row_end}
        list $index $x0 $x1
    }]
    # Alternate tracks are metal4, half a pitch below the metal2 ones, so
    # the channel is half as deep and the drops half as long while wires
    # on one layer keep the full pitch.
    puts "ring wire spans: $spans"
    set tracks $::ring_tracks
    foreach a $spans {
        foreach b $spans {
            lassign $a ia a0 a1
            lassign $b ib b0 b1
            if {$ia < $ib && [dict get $tracks $ia] == [dict get $tracks $ib] && $a0 < $b1 + 0.4 && $b0 < $a1 + 0.4} {
                error "ring wires $ia and $ib share a track"
            }
        }
    }
    set depth [expr {[::tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
    foreach item $spans {
        lassign $item index x0 x1
        set track [dict get $tracks $index]
        set y [expr {-0.53 - $track * $ring_pitch / 2.0}]
        if {$track % 2} {
            rect m4 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        } else {
            rect m2 $x0 [expr {$y - 0.14}] $x1 [expr {$y + 0.14}]
        }
        foreach lx $ends($index) {
            rect m3 [expr {$lx - 0.17}] $y [expr {$lx + 0.17}] 0
            if {$track % 2} {via3 $lx $y} else {via2 $lx $y}
        }
    }

    # Sixteen common-node lines between the hold line and a VSS shield, all
    # the length of the row and evenly spaced, so every line sees the same
    # neighbours. The other stages tie their hold gates to the VSS rail.
    set y [expr {-0.53 - ($depth - 1) * $ring_pitch / 2.0 - 1.0}]
    set lines hold0
    for {set i 0} {$i < 16} {incr i} {lappend lines vc$i}
    lappend lines VSS
    foreach line $lines {
        set line_y($line) $y
        set y [expr {$y - $vc_pitch}]
        rect m2 -0.2 [expr {$line_y($line) - 0.14}] $row_end [expr {$line_y($line) + 0.14}]
    }

    # drive cells below the lines
    set drive_top [expr {$line_y(VSS) - 0.8}]
    set drive_y [expr {$drive_top - [lindex [dict get $cell_size subring_drive] 1]}]
    foreach k $order {
        box values [expr {round($x($k) * 200)}] [expr {round($drive_y * 200)}] [expr {round($x($k) * 200)}] [expr {round($drive_y * 200)}]
        getcell subring_drive child 0 0
        identify d$k
    }

    # taps on the lines and the pre-driver outputs down to the drive cells
    foreach k $order {
        set taps [list aux_a vc[expr {($k + 5) % 16}] aux_b vc[expr {($k + 13) % 16}]]
        if {$k == 0} {lappend taps hold hold0}
        foreach {net line} $taps {
            set lx [lane_x $k $net]
            rect m3 [expr {$lx - 0.17}] $line_y($line) [expr {$lx + 0.17}] 0
            via2 $lx $line_y($line)
        }
        if {$k != 0} {via2 [lane_x $k hold] [dict get $bus_y subring_ring VSS]}
        foreach {net line} [list vc_a vc$k vc_b vc[expr {$k + 8}]] {
            set lx [expr {$x($k) + [dict get $cell_lanes subring_drive $net]}]
            rect m3 [expr {$lx - 0.17}] $drive_top [expr {$lx + 0.17}] $line_y($line)
            via2 $lx $line_y($line)
        }
        foreach net {pre_a pre_b} {
            set lx [lane_x $k $net]
            rect m3 [expr {$lx - 0.17}] $drive_top [expr {$lx + 0.17}] 0
        }
    }

    # rails and buses of both cells, for the periphery joins
    set row_bus {}
    dict for {net y} [dict get $bus_y subring_ring] {dict lappend row_bus $net $y}
    dict for {net y} [dict get $bus_y subring_drive] {dict lappend row_bus $net [expr {$drive_y + $y}]}
    return [array get line_y]
}

# -----------------------------------------------------------------------------
# Periphery and its joins
# -----------------------------------------------------------------------------

# Output pins of subring_periphery (right edge, metal2) and its rails
set periphery_pins {
    nbias 1.1 aux_head 1.9 aux_foot 2.7 en1 3.5 hold0 4.3 seg0 5.1 seg1 5.9 seg2 6.7
    seg0_n 7.5 seg1_n 8.3 seg2_n 9.1 band0_n 9.9 band1_n 10.7 band2_n 11.5 vtrim 12.3
    VSS 0.35 VDD 20.05
}
set periphery_inputs {
    ibias 1.9 en1 3.5 en2 4.3 seg0 5.1 seg1 5.9 seg2 6.7 trim0 7.5 trim1 8.3 trim2 9.1
    trim3 13.1 trim4 13.9 band0 9.9 band1 10.7 band2 11.5 stop 2.7
}
set stage_name {
    seg0 seg[0] seg1 seg[1] seg2 seg[2] seg0_n seg_n[0] seg1_n seg_n[1] seg2_n seg_n[2]
    band0_n band_n[0] band1_n band_n[1] band2_n band_n[2]
}

# Lane order for the joins at periphery height py: a net whose pin lies
# level with another net's target must take the lane left of it, so that
# its pin wire ends before that target wire starts. Empty when the order
# has a cycle.
proc join_order {py targets} {
    global periphery_pins
    set nets [dict keys $targets]
    foreach net $nets {set before($net) 0; set after($net) {}}
    foreach i $nets {
        foreach j $nets {
            if {$i eq $j} continue
            set yp [expr {$py + [dict get $periphery_pins $j]}]
            foreach yt [dict get $targets $i] {
                if {abs($yt - $yp) < 0.5} {lappend after($j) $i; incr before($i); break}
            }
        }
    }
    set ready [lmap net $nets {expr {$before($net) == 0 ? $net : [continue]}}]
    set order {}
    while {[llength $ready]} {
        set ready [lassign $ready net]
        lappend order $net
        foreach next $after($net) {
            if {[incr before($next) -1] == 0} {lappend ready $next}
        }
    }
    return [expr {[llength $order] == [llength $nets] ? $order : {}}]
}

proc join_periphery {lines} {
    global periphery_pins periphery_inputs stage_name row_bus lane_pitch
    array set line_y $lines

    # periphery cell, its width read back from its bounding box
    subring_periphery
    select top cell
    lassign [box values] x0 y0 x1 y1
    set periphery_width [expr {($x1 - $x0) / 200.0}]

    # targets of each output in the row
    set targets {}
    dict for {net y} $periphery_pins {
        set name [expr {[dict exists $stage_name $net] ? [dict get $stage_name $net] : $net}]
        switch $net {
            hold0   {dict set targets $net [list $line_y(hold0)]}
            VSS     {dict set targets $net [concat [dict get $row_bus VSS] $line_y(VSS)]}
            default {dict set targets $net [dict get $row_bus $name]}
        }
    }
    set count [dict size $targets]
    set join [expr {0.6 + ($count - 1) * $lane_pitch + 0.8}]

    # periphery height nearest the row's bottom with an order free of cycles
    for {set step 0} {$step < 400} {incr step} {
        set py [expr {($step % 2 ? 1 : -1) * ($step / 2) * 0.05}]
        set order [join_order $py $targets]
        if {[llength $order]} break
    }
    if {![llength $order]} {error "no join order for the periphery"}

    load subring
    set px [expr {-$join - $periphery_width}]
    box values [expr {round($px * 200)}] [expr {round($py * 200)}] [expr {round($px * 200)}] [expr {round($py * 200)}]
    getcell subring_periphery child 0 0
    identify periphery

    # one lane per output: pin wire, lane, target wires
    set edge [expr {-$join}]
    set lx [expr {$edge + 0.6}]
    foreach net $order {
        set yp [expr {$py + [dict get $periphery_pins $net]}]
        if {$net in {VDD VSS}} {
            set half 0.35
            rect m1 [expr {$edge - 0.1}] [expr {$yp - $half}] [expr {$lx + 0.2}] [expr {$yp + $half}]
            via1 $lx $yp
        } else {
            rect m2 [expr {$edge - 0.2}] [expr {$yp - 0.14}] $lx [expr {$yp + 0.14}]
        }
        via2 $lx $yp
        set ys [concat $yp [dict get $targets $net]]
        set y0 [::tcl::mathfunc::min {*}$ys]
        set y1 [expr {max([::tcl::mathfunc::max {*}$ys], $y0 + 0.8)}]
        rect m3 [expr {$lx - 0.17}] $y0 [expr {$lx + 0.17}] $y1
        foreach yt [dict get $targets $net] {
            if {abs($yt - $yp) < 0.6} {
                # target level with its own pin: one metal2 patch joins both
                rect m2 [expr {$lx - 0.2}] [expr {min($yt, $yp) - 0.14}] [expr {$lx + 0.2}] [expr {max($yt, $yp) + 0.14}]
            } else {
                via2 $lx $yt
            }
            rect m2 $lx [expr {$yt - 0.14}] 0.5 [expr {$yt + 0.14}]
        }
        set lx [expr {$lx + $lane_pitch}]
    }

    # ports, in the schematic's order
    for {set i 0} {$i < 16} {incr i} {label_at vc$i m2 -0.1 $line_y(vc$i)}
    foreach net {ibias en1 en2 seg0 seg1 seg2 trim0 trim1 trim2 trim3 trim4 band0 band1 band2 stop} {
        set y [expr {$py + [dict get $periphery_inputs $net]}]
        rect m2 $px [expr {$y - 0.15}] [expr {$px + 0.3}] [expr {$y + 0.15}]
        label_at $net m2 [expr {$px + 0.15}] $y
    }
    label_at VDD m2 -0.1 [lindex [dict get $row_bus VDD] 0]
    label_at VSS m2 -0.1 [lindex [dict get $row_bus VSS] 0]
}

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

source $root/layout/periphery.tcl

cd $out
load subring_ring
set width [stage_cell $ring_cell 25 {}]
save subring_ring

# The drive cell takes the pre-driver outputs on the ring cell's lanes and
# keeps clear of the lanes that come down to the common-node lines.
set ring_lanes [dict get $cell_lanes subring_ring]
set preset [dict filter $ring_lanes key pre_a pre_b]
foreach net {aux_a aux_b hold} {dict set preset keep_$net [dict get $ring_lanes $net]}
load subring_drive
if {[stage_cell $drive_cell $width $preset] > $width} {error "drive cell wider than ring cell"}
save subring_drive

load subring
set lines [stage_row $width]
join_periphery $lines
save subring
gds write subring.gds
quit -noprompt
