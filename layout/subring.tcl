# =============================================================================
# subring.tcl   Sub-ring layout: eight stages and their periphery
# =============================================================================

set out [file join [pwd] build layout]
file mkdir $out
file delete {*}[glob -nocomplain $out/*.mag]
cd $out
drc off
snap internal

# -----------------------------------------------------------------------------
# Drawing primitives, in um on the 5 nm grid
# -----------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values {*}[lmap v [list [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]] {expr {round($v * 200)}}]
    paint $layer
}

# rectangle by centre and half sizes; straight wire of width w
proc pad {layer x y dx dy} {rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]}
proc wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0,$x1) - $h}] [expr {min($y0,$y1) - $h}] [expr {max($x0,$x1) + $h}] [expr {max($y0,$y1) + $h}]
}

# via stack from metal a to metal b at (x, y)
proc via {x y a b} {
    set pads {{} {via1 0.13 0.13 m1 0.13 0.16 m2 0.17 0.14} {via2 0.14 0.14 m2 0.2 0.14 m3 0.17 0.17}
              {via3 0.16 0.16 m3 0.19 0.19 m4 0.2 0.2} {via4 0.59 0.59 m4 0.65 0.65 m5 0.8 0.8}}
    for {set k $a} {$k < $b} {incr k} {foreach {layer dx dy} [lindex $pads $k] {pad $layer $x $y $dx $dy}}
}

# One transistor: diffusion from (x, y) up by w/nf, fingers to the right,
# every source and drain stripe with li and metal1, the gate bar below
# (bar b) or above (bar t) with its contact at gx. Stripes listed in ends
# carry metal1 only at their end by the bar.
proc mos {type x y w l nf bar gx {ends {}}} {
    set fw [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.28}]
    set top [expr {$y + $fw}]
    rect [expr {$type eq "p" ? "pdiff" : "ndiff"}] $x $y [expr {$x + 0.29 + $nf * $pitch}] $top
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x + 0.145 + $j * $pitch}]
        set h [expr {$j in $ends ? 0.22 : $fw / 2.0}]
        set cy [expr {$j in $ends && $bar eq "t" ? $top - $h : $y + $h}]
        foreach {layer dx dy} [list [expr {$type eq "p" ? "pdc" : "ndc"}] 0.085 -0.06 li 0.085 0.02] {pad $layer $cx [expr {$y + $fw / 2.0}] $dx [expr {$fw / 2.0 + $dy}]}
        foreach {layer dx dy} {mcon 0.085 -0.06 m1 0.115 0} {pad $layer $cx $cy $dx [expr {$h + $dy}]}
    }
    if {$bar eq "b"} {set s -1; set edge $y} else {set s 1; set edge $top}
    set g0 [expr {$x + 0.285}]
    for {set i 0} {$i < $nf} {incr i} {
        set px [expr {$g0 + $i * $pitch}]
        rect poly $px [expr {$y - 0.13}] [expr {$px + $l}] [expr {$top + 0.13}]
        rect poly $px $edge [expr {$px + $l}] [expr {$edge + $s * 0.5}]
        if {$type eq "nlvt"} {rect nfetlvt $px $y [expr {$px + $l}] $top}
    }
    rect poly [expr {min($gx - 0.135, $g0)}] [expr {$edge + $s * 0.17}] [expr {max($gx + 0.135, $px + $l)}] [expr {$edge + $s * 0.5}]
    foreach {layer dx dy} {pc 0.085 0.085 li 0.165 0.095 mcon 0.085 0.085 m1 0.16 0.145} {
        pad $layer $gx [expr {$edge + $s * 0.335}] $dx $dy
    }
}

# well tap from (x, y), w by h, with li and metal1
proc tap {type x y w h} {
    rect [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}] $x $y [expr {$x + $w}] [expr {$y + $h}]
    foreach {layer a b} [list [expr {$type eq "n" ? "nsc" : "psc"}] 0.12 0.12 li 0.12 0 mcon 0.12 0.12 m1 0.09 0.06] {
        rect $layer [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $w - $a}] [expr {$y + $h - $b}]
    }
}

# MIM capacitor w by w from (x, y): metal3 bottom plate, metal4 top plate
proc mim {x y w} {
    foreach {layer inset} {m3 -0.14 mimcap 0 mimcc 0.2 m4 0.135} {
        rect $layer [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + $w - $inset}] [expr {$y + $w - $inset}]
    }
}

# port label, and a cell placed with its origin at (x, y)
proc at {x y} {box values [expr {round($x * 200)}] [expr {round($y * 200)}] [expr {round($x * 200)}] [expr {round($y * 200)}]}
proc pin {name layer x y} {at $x $y; label $name c $layer; port make}
proc place {cell x y {orient {}}} {at $x $y; getcell $cell {*}$orient child 0 0}

# -----------------------------------------------------------------------------
# Periphery: enable, stop and bias logic, drivers, trim ladder, capacitors
# -----------------------------------------------------------------------------

# Two rows of columns, each an N device under a P device: row A (VSS rail at
# 0, VDD rail at 9.6) and row B mirrored above it (VSS rail at 19.2). Gate
# lines run at x - 0.3 and drain lines on the stripes; nets cross on metal2.
proc periphery {} {
    load subring_periphery
    foreach {y0 y1 type} {0 0.48 p  9.12 10.08 n  18.72 19.2 p} {
        rect m1 0 $y0 20.6 $y1;  tap $type 0.3 [expr {($y0 + $y1) / 2.0 - 0.21}] 20 0.42
    }
    rect nwell 0 6.3 20.6 13.4

    # Row A, left to right: en1 and en2 inverters; run = en2 and not stop, and
    # its inverse; stop_nand = not (stop and en1) and the hold0 inverter; aux
    # rail switches; EN2 pass gate from ibias to nbias, and nbias off; the aux
    # rails' stop switches in series with the rail switches.
    mos n 0.8 0.9 0.42 0.15 1 t 0.5;  mos p 0.8 7.7 1 0.15 1 b 0.5
    wire m1 0.26 0.5 1.655 0.5 7.365;  wire m1 0.23 1.375 1.32 1.375 7.7
    mos n 2.22 0.9 0.42 0.15 1 t 1.92;  mos p 2.22 7.7 1 0.15 1 b 1.92
    wire m1 0.26 1.92 1.655 1.92 7.365;  wire m1 0.23 2.795 1.32 2.795 7.7
    mos n 3.64 0.9 0.42 0.15 1 t 3.34;  mos p 3.64 6.7 2 0.15 1 b 3.34
    wire m1 0.26 3.34 1.655 3.34 6.365;  wire m1 0.23 4.215 1.32 4.215 3.06;  wire m1 0.23 4.215 6.7 4.215 6.42
    mos n 5.06 0.9 0.42 0.15 1 t 4.76;  mos p 5.06 6.7 2 0.15 1 b 4.76
    wire m1 0.26 4.76 1.655 4.76 6.365;  wire m1 0.23 5.635 1.32 5.635 6.7;  wire m1 0.23 5.205 6.7 5.205 6.42
    mos n 6.48 0.9 0.42 0.15 1 t 6.18;  mos p 6.48 7.7 1 0.15 1 b 6.18
    wire m1 0.26 6.18 1.655 6.18 7.365;  wire m1 0.23 7.055 1.32 7.055 7.7
    mos n 7.9 0.9 0.84 0.15 1 t 7.6;  mos p 7.9 7.7 1 0.15 1 b 7.6
    wire m1 0.26 7.6 2.075 7.6 7.365;  wire m1 0.23 8.475 1.74 8.475 7.7;  wire m1 0.23 8.045 1.74 8.045 5.94
    mos n 9.32 0.9 0.84 0.15 1 t 9.02;  mos p 9.32 7.7 1 0.15 1 b 9.02
    wire m1 0.26 9.02 2.075 9.02 7.365;  wire m1 0.23 9.465 1.74 9.465 5.94;  wire m1 0.23 9.895 7.7 9.895 3.54
    mos n 10.74 0.9 0.42 0.15 1 t 10.44;  mos p 10.74 7.7 1 0.15 1 b 10.44
    wire m1 0.26 10.44 1.655 10.44 7.365;  wire m1 0.23 11.315 1.32 11.315 7.7
    mos n 12.16 0.9 2 0.15 1 t 11.86;  mos p 12.16 6.7 4 0.15 2 b 11.86
    wire m1 0.26 11.86 3.235 11.86 4.02;  wire m1 0.26 11.86 4.98 11.86 6.365
    mos n 14.01 0.9 4 0.15 2 t 13.71;  mos p 14.01 6.7 8 0.15 4 b 13.71
    wire m1 0.26 13.71 3.06 13.71 3.235;  wire m1 0.26 13.71 5.46 13.71 6.365
    foreach x {14.155 14.585 15.015} {wire m1 0.23 $x 2.9 $x 6.7}
    wire m1 0.23 15.445 6.7 15.445 3.06;  wire m1 0.23 15.875 6.7 15.875 4.5
    mos n 16.72 0.9 1 0.15 1 t 16.42;  wire m1 0.26 16.42 2.235 16.42 5.46;  wire m1 0.23 17.295 1.9 17.295 3.06
    mos n 18.3 0.9 2 0.15 1 t 18.0;  wire m1 0.26 18.0 2.58 18.0 3.235;  wire m1 0.23 18.875 2.9 18.875 3.54
    mos p 18.3 6.7 4 0.15 2 b 18.0;  wire m1 0.26 18.0 5.94 18.0 6.365;  wire m1 0.23 18.875 6.7 18.875 6.42

    # row A sources, then each track with the lines it meets
    foreach x {0.945 2.365 3.785 5.205 6.625 9.895 10.885 12.305 16.865} {wire m1 0.23 $x 0.24 $x 0.9}
    foreach x {0.945 2.365 3.785 6.625 8.045 9.465 10.885 12.305 13.165} {wire m1 0.23 $x 8.7 $x 9.36}
    foreach {y x0 x1 vias} {
        3.06 0 1.92 {1.92}   3.06 4.215 13.71 {4.215 5.635 6.18 13.71}   3.06 14.585 20.6 {14.585 15.445 17.295}
        3.54 0 7.6 {4.76 7.6}   3.54 8.475 10.44 {8.475 9.895 10.44}   3.54 18.875 20.6 {18.875}
        4.02 0 20.6 {0.5 9.02 11.86}   4.5 0 17.4 {14.155 15.015 15.875}   4.98 1.375 11.86 {1.375 11.86}
        5.46 2.795 3.34 {2.795 3.34}   5.46 7.055 16.42 {7.055 13.71 16.42}
        5.94 8.045 9.465 {8.045 9.465}   5.94 11.315 20.6 {11.315 18.0}
        6.42 4.215 5.205 {4.215 5.205}   6.42 18.875 20.6 {18.875}
        2.1 12.735 18.445 {12.735 18.445}   2.58 8.475 18.0 {8.475 18.0}   8.2 12.735 19.305 {12.735 18.445 19.305}
    } {wire m2 0.28 $x0 $y $x1 $y;  foreach x $vias {via $x $y 1 2}}

    # Row B: trim, band and segment inverters, input on the gate line. The band
    # inverters' PMOS sources run up past the gate bar to vbw at y 16.2.
    foreach {x wn wp gin src} {
        1.1 0.42 1 10.62 9.6   2.52 1 2.5 11.1 16.2   3.94 0.42 1 11.58 9.6   5.36 1 2.5 12.06 16.2
        6.78 0.42 1 12.54 9.6   8.2 1 2.5 13.02 16.2   9.62 0.42 1 13.62 9.6   11.04 1 2.5 14.58 9.6
        12.46 0.42 1 14.1 9.6   13.88 1 2.5 15.06 9.6   15.3 1 2.5 15.54 9.6
    } {
        set gl [expr {$x - 0.3}]
        mos p $x 10.5 $wp 0.15 1 t $gl;  mos n $x [expr {18.3 - $wn}] $wn 0.15 1 b $gl
        wire m1 0.26 $gl [expr {min($gin, 10.835 + $wp)}] $gl [expr {17.965 - $wn}]
        wire m1 0.23 [expr {$x + 0.575}] [expr {10.5 + $wp}] [expr {$x + 0.575}] [expr {18.3 - $wn}]
        wire m1 0.23 [expr {$x + 0.145}] $src [expr {$x + 0.145}] 10.5;  if {$src > 10} {via [expr {$x + 0.145}] $src 1 2}
        wire m1 0.23 [expr {$x + 0.145}] 18.3 [expr {$x + 0.145}] 18.96;  via $gl $gin 1 2;  wire m2 0.28 0 $gin $gl $gin
    }

    # band and segment drains to the right edge, trim drains up to the ladder
    foreach {x y} {3.095 10.62  5.935 11.1  8.775 11.58  11.615 12.06  14.455 12.54  15.875 13.02} {via $x $y 1 2}
    foreach y {10.62 11.1 11.58 12.06 12.54 13.02} x {3.095 5.935 8.775 11.615 14.455 15.875} {wire m2 0.28 $x $y 20.6 $y}
    foreach y {14.58 15.06 15.54} {wire m2 0.28 0 $y 20.6 $y}
    foreach {x top} {1.675 20.82  4.515 32.82  7.355 20.82  10.195 32.82  13.035 20.82} {
        via $x 18.09 1 2;  wire m2 0.28 $x 18.09 $x $top;  via $x $top 1 2
    }

    # R-2R ladder, legs on the trim drains, tops at 33.9, and its span resistor RH
    foreach {x length} {0.255 10  1.675 10  3.095 5  4.515 10  5.935 5  7.355 10  8.775 5  10.195 10  11.615 5  13.035 10  14.455 5} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $length guard 0]
        load subring_periphery;  place $cell $x [expr {33.9 - $length / 2.0 - 2.08}]
    }
    foreach {x0 x1} {0.255 3.095  5.935 8.775  11.615 14.455} {rect m1 [expr {$x0 - 0.125}] 33.3 [expr {$x1 + 0.125}] 33.87}
    foreach {x0 x1} {3.095 5.935  8.775 11.615} {
        rect m1 [expr {$x0 - 0.125}] 19.77 [expr {$x1 + 0.125}] 20.34
        foreach x [list $x0 $x1] {wire m1 0.25 $x 20.0 $x 25.82}
    }
    wire m1 0.25 0.255 19.0 0.255 20.82;  wire m1 0.25 14.455 19.0 14.455 25.82

    # ring bias diode at the end of row B, joined to the decoupling plate
    mos nlvt 16.7 14.3 24 0.5 6 b 16.4;  wire m1 0.26 16.4 13.965 16.4 13.62;  rect m1 20.6 18.72 21.8 19.2
    foreach x {16.845 18.405 19.965} {wire m1 0.23 $x 18.3 $x 18.96;  wire m1 0.23 [expr {$x + 0.78}] 14.3 [expr {$x + 0.78}] 13.62}
    wire m1 0.23 21.525 18.3 21.525 18.96
    wire m2 0.28 16.4 13.62 20.745 13.62;  foreach x {16.4 17.625 19.185 20.745} {via $x 13.62 1 2}

    # Band gate supply left of row A: the vbw diode MBW on an extended VDD rail
    # over MBN, fed from ibias, whose drain rises on metal2 to the vbw track.
    rect m1 -9.3 0 0 0.48;  tap p -9.0 0.03 8.7 0.42;  rect m1 -3.6 9.12 0 10.08;  tap n -3.4 9.39 3.4 0.42
    rect nwell -3.6 6.3 0 16.3
    mos p -3.0 10.5 1.68 0.15 4 t -3.3;  wire m1 0.26 -3.3 11.255 -3.3 16.2
    foreach x {-2.855 -1.995 -1.135} {wire m1 0.23 $x 9.6 $x 10.5}
    foreach x {-2.425 -1.565} {wire m1 0.23 $x 10.92 $x 16.2}
    mos nlvt -9.0 0.9 0.42 8 1 t -0.1;  wire m1 0.26 -0.1 1.655 -0.1 4.5;  via -0.1 4.5 1 2
    wire m1 0.23 -0.575 0.24 -0.575 0.9;  wire m1 0.23 -8.855 1.32 -8.855 2.0;  wire m2 0.28 -8.855 2.0 -8.855 16.2
    wire m2 0.28 -8.855 16.2 8.345 16.2;  foreach x {-8.855 -3.3 -2.425 -1.565} {via $x [expr {$x < -8 ? 2.0 : 16.2}] 1 2}

    # Capacitors, bottom plates on VSS: bias decoupling over the rows, trim filter
    # over the ladder; top plates leave on metal4 to stacks 1.34 um clear.
    mim 0.5 1.2 15;  mim 1.5 22.5 10
    foreach {x0 y0 x1 y1} {0.6 0.1 1.4 1.2  14.4 16.2 15.4 19.1  1.4 16.2 2.4 22.5  16.9 4.2 17.5 4.8
                           12.9 30.7 13.5 31.3  17.55 13.37 18.05 13.87} {rect m3 $x0 $y0 $x1 $y1}
    foreach {x0 y0 x1 y1} {15.3 4.3 17.4 4.7  11.2 30.8 13.4 31.2  15.3 13.42 18.0 13.82} {rect m4 $x0 $y0 $x1 $y1}
    foreach {x y a b} {1.0 0.24 1 3  14.9 18.96 1 3  17.2 4.5 2 4  13.2 31.0 2 4  17.8 13.62 2 4  12.3 33.585 1 2} {via $x $y $a $b}
    wire m2 0.28 13.2 31.0 13.2 33.585;  wire m2 0.28 12.3 33.585 20.6 33.585
}

# -----------------------------------------------------------------------------
# Stage
# -----------------------------------------------------------------------------

# Output segments 0, 1 and 2 of half a (pre-driven stack, segment switch,
# varactor), drawn from their VDD rail at y 11.32 and placed 2.24 um up in the half
proc drive {} {
    load subring_drive;  foreach {y0 y1} {11.32 12.28  20.92 21.4} {rect m1 0 $y0 18 $y1}
    foreach {type y} {n 11.59  p 20.95} {tap $type 0.3 $y 17.4 0.42}
    mos p 0.8 12.7 1.68 0.15 1 t 0.5;  mos n 0.8 18.82 1.68 0.15 1 b 0.5;  wire m1 0.26 0.5 14.715 0.5 18.58
    mos p 2.22 12.7 4 0.15 2 t 1.92;  mos n 2.22 18.5 2 0.15 1 b 1.92
    wire m1 0.26 1.92 15.035 1.92 15.22;  wire m1 0.26 1.92 18.165 1.92 18.1;  wire m1 0.23 2.795 14.7 2.795 18.5
    mos n 3.94 18.5 2 0.5 1 b 3.64;  wire m1 0.26 3.64 18.165 3.64 16.66
    foreach x {4.085 4.865} {wire m1 0.23 $x 18.5 $x 15.22}
    mos p 5.71 12.7 0.84 0.15 1 t 5.41;  mos n 5.71 19.66 0.84 0.15 1 b 5.41;  wire m1 0.26 5.41 13.875 5.41 19.325
    mos p 7.13 12.7 2 0.15 1 t 6.83;  mos n 7.13 19.5 1 0.15 1 b 6.83
    wire m1 0.26 6.83 15.035 6.83 16.18;  wire m1 0.26 6.83 19.165 6.83 17.62;  wire m1 0.23 7.705 14.7 7.705 19.5
    mos n 8.55 19.5 1 0.5 1 b 8.25;  wire m1 0.26 8.25 19.165 8.25 16.66
    foreach x {8.695 9.475} {wire m1 0.23 $x 19.5 $x 16.18}
    mos p 10.32 12.7 2.52 0.15 1 t 10.02;  mos n 10.32 17.98 2.52 0.15 1 b 10.02;  wire m1 0.26 10.02 15.555 10.02 18.58
    mos p 11.74 12.7 6 0.15 3 t 11.44;  mos n 11.74 19.0 3 0.15 2 b 11.44
    wire m1 0.26 11.44 15.035 11.44 15.7;  wire m1 0.26 11.44 18.665 11.44 17.14
    wire m1 0.23 12.315 14.7 12.315 19.0;  wire m1 0.23 13.175 14.7 13.175 16.66
    mos n 13.95 19.0 3 0.5 2 b 13.65;  wire m1 0.26 13.65 18.665 13.65 16.66
    foreach x {14.095 14.875 15.655} {wire m1 0.23 $x 19.0 $x 15.7}

    # sources, then each track with the lines it meets
    foreach x {0.945 5.855 10.465} {wire m1 0.23 $x 11.8 $x 12.7; wire m1 0.23 $x 20.5 $x 21.16}
    foreach {y x0 x1 vias} {
        12.82 6.285 7.275 {6.285 7.275}   13.3 1.375 3.225 {1.375 2.365 3.225}
        13.78 10.895 12.745 {10.895 11.885 12.745}   15.22 0 18 {1.92 4.085 4.865}
        15.7 0 18 {11.44 14.095 14.875 15.655}   16.18 0 18 {6.83 8.695 9.475}
        16.66 2.795 13.65 {2.795 3.64 7.705 8.25 12.315 13.175 13.65}   17.14 0 18 {11.44}
        17.62 0 18 {6.83}   18.1 0 18 {1.92}   18.58 0.5 16.9 {0.5 5.41 10.02}
        19.06 10.895 12.745 {10.895 11.885 12.745}   19.54 1.375 2.365 {1.375 2.365}   20.02 6.285 7.275 {6.285 7.275}
    } {wire m2 0.28 $x0 $y $x1 $y;  foreach x $vias {via $x $y 1 2}}
}

# Core half, x 0 to 11.4 from the VSS rail at y 0: footer half, N row, the
# ring tracks at 7.15, 8.1 and 8.6, P row, VDD rail at 12.8
proc half {} {
    load subring_half
    rect m1 0 0 11.4 0.48;  tap p 0.3 -0.21 10.8 0.42;  rect m1 0 12.8 11.4 13.28;  rect nwell 0 8.1 11.4 13.7

    # footer half, sources down, drains up to the foot rail
    mos nlvt 0.6 0.9 12 0.5 6 t 0.3;  via 0.3 3.235 1 2
    foreach x {0.745 2.305 3.865 5.425} {wire m1 0.23 $x 0.24 $x 0.9}
    foreach x {1.525 3.085 4.645} {wire m1 0.23 $x 2.9 $x 3.74}
    rect m1 0.63 3.6 4.76 3.88;  via 4.645 3.74 1 2

    # N row: main, aux, varactor, pre-driver, hold, cross
    mos nlvt 0.6 4.1 4.5 0.15 2 t 0.3 1;  foreach x {0.745 1.605} {wire m1 0.23 $x 3.74 $x 4.1}
    mos n 2.36 4.1 0.42 1 1 t 2.06;  via 2.505 4.31 1 2
    mos n 4.54 4.6 0.42 0.25 1 t 4.24;  foreach x {4.685 5.215} {via $x 4.81 1 2}
    mos n 5.97 4.1 1.26 0.3 1 t 5.52;  wire m1 0.23 6.115 0.24 6.115 4.1
    mos n 7.45 4.1 0.42 0.15 1 b 7.15;  wire m1 0.23 7.595 0.24 7.595 4.1
    mos nlvt 8.78 4.1 0.42 0.15 1 t 8.48;  wire m1 0.23 8.925 3.74 8.925 4.1;  via 8.925 3.74 1 2

    # P row: main; aux under the band 1 switch; band 2 switch; pre-driver;
    # EN1 pull-up under the band 0 switch; cross
    mos p 0.6 8.9 7 0.15 2 b 0.3 1
    mos p 2.36 8.9 0.42 1 1 b 2.06;  via 2.505 9.11 1 2
    mos p 3.21 10.34 0.84 0.15 1 t 2.91;  via 2.91 11.515 1 2
    mos p 4.54 8.9 1.68 0.15 1 t 4.26;  via 4.26 10.915 1 2
    mos p 6.12 8.9 2.52 0.15 1 b 5.52
    mos p 7.45 8.9 0.42 0.15 1 t 7.17;  via 7.17 9.655 1 2
    mos p 7.45 11.7 0.42 0.15 1 t 7.17;  via 7.17 12.455 1 2
    mos p 8.78 8.9 2 0.15 1 b 8.48 1
    foreach {x y} {0.745 12.4  1.605 12.4  3.785 11.18  4.685 10.58  6.265 11.42  7.595 9.32  8.925 10.9} {wire m1 0.23 $x $y $x 13.04}

    # gate lines and drains from N to P
    foreach {x y0} {0.3 6.685  2.06 4.855  5.52 5.695  8.48 4.855} {wire m1 0.26 $x $y0 $x 8.565}
    wire m1 0.26 4.24 5.355 4.24 8.1
    foreach {x y0} {1.175 6.35  3.785 4.52  6.695 5.36  8.025 4.52  9.355 4.52} {wire m1 0.23 $x $y0 $x 8.9}

    # Band capacitors: 3.6 and 4.8 um under the ring tracks, 2.6 um over the
    # P row; each bottom plate rises to its switch on metal3 1.34 um clear of
    # the other plates. The pre-driver output and aux gate go up to metal3.
    mim 0.5 1.62 3.6;  mim 5.58 0.75 4.8;  mim 8.4 9.7 2.6
    foreach {x y} {3.355 10.49  5.115 10.28  8.025 12.0  6.695 10.28  2.06 8.565} {via $x $y 1 3}
    wire m3 0.3 3.355 5.2 3.355 10.49;  wire m3 0.3 5.6 5.5 5.6 7.4;  wire m3 0.3 5.115 7.4 5.6 7.4;  wire m3 0.3 5.115 7.4 5.115 10.28
    rect m3 7.855 11.5 8.4 12.17
}

# Stage: two halves side by side, the left half's drive over the core and the
# right half's flipped over it; rings on tracks 7.15 (left) and 8.1 (right).
proc stage {} {
    load subring_stage;  place subring_half 0 0;  place subring_half 11.4 0
    place subring_drive 0 1.48;  place subring_drive 0 43.8 v;  rect nwell 0 8.1 22.8 17.08;  rect nwell 0 28.2 22.8 32.8

    # drive rails and buses across the gap to the next stage
    foreach {y0 y1} {12.8 13.76  22.4 22.88  31.52 32.48} {rect m1 18 $y0 22.8 $y1}
    foreach y {16.7 17.18 17.66 18.62 19.1 19.58  25.7 26.18 26.66 27.62 28.1 28.58} {wire m2 0.28 18 $y 22.8 $y}
    foreach y {3.235 4.31 4.81 9.11 9.655 10.915 11.515 12.455} {wire m2 0.28 0 $y 22.8 $y}

    # ring tracks: the incoming link ends at the input gate, the outgoing
    # starts at the first drain; the cross to the left half on 8.6
    foreach {y x0 x1 vias} {
        7.15 0 0.3 {0.3}   7.15 1.175 22.8 {1.175 3.785 4.24 5.52 8.025 9.355 19.88}
        8.1 0 11.7 {11.7}   8.1 12.575 22.8 {12.575 15.185 15.64 16.92 19.425 20.755}
        8.6 8.48 12.575 {8.48 12.575}
    } {wire m2 0.28 $x0 $y $x1 $y;  foreach x $vias {via $x $y 1 2}}

    # foot, and the right half's hold gate on VSS
    wire m2 0.28 4.645 3.74 20.325 3.74;  wire m1 0.26 18.55 0.24 18.55 3.765

    # band top plates down to their ring track
    foreach {x y0 y1} {1.8 5.0 7.15  9.0 5.3 7.15  10.3 9.9 7.15  12.6 5.0 8.1  20.4 5.3 8.1  21.7 9.9 8.1} {
        wire m4 0.4 $x $y0 $x $y1;  via $x $y1 2 4;  pad m3 $x $y1 0.35 0.19
    }

    # pre-driver outputs up to their drives
    foreach {x y} {6.695 20.06  18.095 25.22} {wire m3 0.3 $x 10.28 $x $y;  via $x $y 2 3};  wire m2 0.28 16.9 25.22 18.095 25.22
    wire m2 0.28 0 27.14 2.795 27.14
}

# -----------------------------------------------------------------------------
# Sub-ring: periphery, join strip, two rows of four stages
# -----------------------------------------------------------------------------

# Stage k sits in column c at x 36.2 + 22.8 c: the top row runs 0 to 3
# rightwards, the bottom row (turned about the centre line) 4 to 7 leftwards,
# so each link is one pitch on its own track.
proc subring {} {
    load subring;  place subring_periphery 0 -21.4
    foreach {x orient} {36.2 {}  59.0 {}  81.8 {}  104.6 {}  127.4 180  104.6 180  81.8 180  59.0 180} {place subring_stage $x 0 $orient}

    # Turn (3 to 4) right of the rows and wrap (7 to 0) left of them on metal3,
    # 1.49 um clear of the band plates; the wrap crosses the tracks.
    foreach {x0 x y0 y1} {127.4 128.6 7.15 -7.15  127.4 130.2 8.1 -8.1  36.2 35.2 8.1 -7.15  36.2 33.2 7.15 -8.1} {
        foreach y [list $y0 $y1] {wire m2 0.28 $x0 $y $x $y;  via $x $y 2 3};  wire m3 0.3 $x $y1 $x $y0
    }

    # Common nodes: a metal5 strap each across the cell, fed from its drive's
    # track; a top stage's halves feed the straps at 5.7 and 11.4 of its
    # column, a bottom stage's at 17.1 and 22.8, mostly between the plates. In
    # odd stages the left half is half b.
    foreach {name x y} {
        vc0 41.9 18.14    vc8 47.6 27.14    vc9 64.7 18.14    vc1 70.4 27.14
        vc2 87.5 18.14    vc10 93.2 27.14   vc11 110.3 18.14  vc3 116.0 27.14
        vc15 53.3 -18.14  vc7 59.0 -27.14   vc6 76.1 -18.14   vc14 81.8 -27.14
        vc13 98.9 -18.14  vc5 104.6 -27.14  vc4 121.7 -18.14  vc12 127.4 -27.14
    } {wire m5 1.6 $x -32.48 $x 32.48;  via $x $y 2 5;  pad m3 $x $y 0.19 0.35;  pin $name m5 $x 32.0}

    # Aux inputs: metal3 riser, metal4 spur to the strap, opposite phases apart
    foreach {riser y strap} {
        38.26 13.12 104.6   72.46 14.83 76.1    61.06 16.54 81.8    83.86 19.74 59.0
        106.66 21.19 41.9   49.66 22.64 98.9    118.06 24.09 47.6   95.26 25.54 53.3
        102.54 -13.12 87.5  91.14 -14.83 93.2   125.34 -16.54 64.7  79.74 -19.74 110.3
        56.94 -21.19 121.7  68.34 -22.64 116.0  45.54 -24.09 127.4  113.94 -25.54 70.4
    } {
        wire m3 0.3 $riser [expr {$y > 0 ? 8.565 : -8.565}] $riser $y;  via $riser $y 3 4
        wire m4 0.3 $riser $y $strap $y;  via $strap $y 4 5
    }

    # Join strip: each periphery output rises on its own metal3 line to the
    # buses of both rows; no output runs level with a bus of a line to its left.
    foreach {x out buses} {
        20.95 -18.34 {3.235 -3.235}                 21.65 -17.86 {4.31 -4.31}
        22.35 -15.46 {2.0}                          23.05 -6.82 {19.58 -19.58 25.7 -25.7}
        23.75 -9.34 {16.7 -16.7 28.58 -28.58}       24.45 12.185 {4.81 -4.81}
        25.15 -10.78 {12.455 -12.455}               25.85 -9.82 {10.915 -10.915}
        26.55 -17.38 {9.655 -9.655}                 27.25 -8.86 {17.66 -17.66 27.62 -27.62}
        27.95 -14.98 {9.11 -9.11}                   28.65 -5.86 {18.62 -18.62 26.66 -26.66}
        29.35 -6.34 {19.1 -19.1 26.18 -26.18}       30.05 -8.38 {17.18 -17.18 28.1 -28.1}
        30.75 -10.3 {11.515 -11.515}
    } {
        set ys [concat $out $buses]
        wire m2 0.28 20.6 $out $x $out;  wire m3 0.3 $x [::tcl::mathfunc::min {*}$ys] $x [::tcl::mathfunc::max {*}$ys]
        foreach y $ys {via $x $y 2 3;  if {$y != $out} {wire m2 0.28 $x $y [expr {$y == 2.0 ? 43.35 : 36.2}] $y}}
    }

    # rails: bottom row from the periphery, the rest down the join strip
    foreach {y0 y1} {-21.4 -20.92  -12.28 -11.32} {rect m1 20.6 $y0 32.73 $y1}
    foreach {y0 y1} {-32.48 -31.52  -22.88 -22.4  -13.76 -12.8  -0.48 0.48  12.8 13.76  22.4 22.88  31.52 32.48} {rect m1 31.2 $y0 36.2 $y1}
    wire m1 0.26 32.6 -11.8 32.6 -13.28;  wire m1 0.26 32.6 -21.16 32.6 -22.64
    wire m3 0.3 31.45 -32.0 31.45 32.0;  wire m3 0.3 32.15 -22.64 32.15 22.64
    foreach {x y} {31.45 -32.0  31.45 -13.28  31.45 13.28  31.45 32.0  32.15 -22.64  32.15 0  32.15 22.64} {via $x $y 1 3}

    # Hold gates of the left halves: stage 0's on hold0, the others on VSS
    via 43.35 2.0 1 2;  wire m1 0.26 43.35 2.0 43.35 3.765
    foreach {x y} {66.15 1  88.95 1  111.75 1  120.25 -1  97.45 -1  74.65 -1  51.85 -1} {wire m1 0.26 $x [expr {0.24 * $y}] $x [expr {3.765 * $y}]}

    # ports
    foreach {name layer y h} {
        en2 m2 -18.34 0.14  stop m2 -17.86 0.14  en1 m2 -17.38 0.14  ibias m2 -16.9 0.14  trim0 m2 -10.78 0.14
        band0 m2 -10.3 0.14  trim1 m2 -9.82 0.14  band1 m2 -9.34 0.14  trim2 m2 -8.86 0.14  band2 m2 -8.38 0.14
        trim3 m2 -7.78 0.14  trim4 m2 -7.3 0.14  seg0 m2 -6.82 0.14  seg1 m2 -6.34 0.14  seg2 m2 -5.86 0.14
        VDD m1 -11.8 0.48  VSS m1 -21.16 0.24
    } {pad $layer 0.15 $y 0.15 $h; pin $name $layer 0.15 $y}
}

# build
foreach cell {periphery drive half stage subring} {$cell; save [expr {$cell eq "subring" ? "subring" : "subring_$cell"}]}
gds write subring.gds
quit -noprompt
