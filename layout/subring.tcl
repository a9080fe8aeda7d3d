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
# (bar b) or above (bar t) with its contact at gx.
proc mos {type x y w l nf bar gx} {
    set fw [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.28}]
    set top [expr {$y + $fw}]
    rect [expr {$type eq "p" ? "pdiff" : "ndiff"}] $x $y [expr {$x + 0.29 + $nf * $pitch}] $top
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x + 0.145 + $j * $pitch}]
        foreach {layer dx dy} [list [expr {$type eq "p" ? "pdc" : "ndc"}] 0.085 -0.06 li 0.085 0.02 mcon 0.085 -0.06 m1 0.115 0] {
            pad $layer $cx [expr {$y + $fw / 2.0}] $dx [expr {$fw / 2.0 + $dy}]
        }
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
    mos p -3.0 10.5 20.16 0.15 4 t -3.3;  wire m1 0.26 -3.3 15.875 -3.3 16.2
    foreach x {-2.855 -1.995 -1.135} {wire m1 0.23 $x 9.6 $x 10.5}
    foreach x {-2.425 -1.565} {wire m1 0.23 $x 15.54 $x 16.2}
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

# Half a of one stage, half b its mirror image. From the centre line up: N row,
# core tracks 0.78 to 8.46 (the ring's at 0.96 pitch), P row up to 10.9, its
# bus band and the drive.
proc half {} {
    load subring_half;  rect m1 0 0 18 0.48
    tap p 0.3 0 17.4 0.42;  rect nwell 0 7.2 18 17.84;  place subring_drive 0 2.24

    # Core columns, N under P: A aux inverter; B hold pull-down, band 0 switch;
    # C inverter; D EN1 pull-up; E pre-driver pull-down, band 1 switch; F trim
    # varactor, pre-driver pull-up; G cross pair and band 2 switch.
    mos n 0.3 0.9 0.42 1 1 t 1.0;  mos p 0.3 10.48 0.42 1 1 b 1.0
    wire m1 0.26 1.0 1.655 1.0 10.145;  wire m1 0.23 1.725 1.32 1.725 10.48
    wire m1 0.23 0.445 1.32 0.445 1.74;  wire m1 0.23 0.445 10.9 0.445 11.26
    mos n 2.57 0.9 0.42 0.15 1 t 2.27;  mos p 2.57 10.48 0.42 0.15 1 b 2.27
    wire m1 0.26 2.27 1.26 2.27 1.655;  wire m1 0.26 2.27 10.145 2.27 13.18;  wire m1 0.23 3.145 1.32 3.145 7.18
    mos nlvt 4.42 0.9 4.5 0.15 2 t 4.12;  mos p 4.42 7.4 7 0.15 2 b 4.12
    wire m1 0.26 4.12 3.485 4.12 7.065;  wire m1 0.23 4.995 3.15 4.995 7.4
    mos p 6.27 10.48 0.42 0.15 1 b 5.97;  wire m1 0.26 5.97 10.145 5.97 11.74;  wire m1 0.23 6.415 10.48 6.415 5.9
    mos n 7.69 0.9 1.26 0.3 1 t 7.39;  mos p 7.69 10.06 0.84 0.15 1 b 7.39
    wire m1 0.26 7.39 2.495 7.39 7.18;  wire m1 0.26 7.39 9.725 7.39 12.7;  wire m1 0.23 8.415 2.16 8.415 8.46
    mos n 9.26 0.9 0.42 0.25 1 t 8.96;  mos p 9.26 9.64 2.52 0.15 2 b 8.96
    wire m1 0.26 8.96 1.655 8.96 9.305;  wire m1 0.23 9.835 9.64 9.835 8.46
    foreach x {9.405 9.935} {wire m1 0.23 $x 1.32 $x 2.22; via $x 2.22 1 2}
    mos nlvt 11.11 0.9 0.42 0.15 1 t 10.81;  mos p 11.11 8.9 2 0.15 1 b 10.81;  mos p 12.53 9.22 1.68 0.15 1 b 12.23
    wire m1 0.26 10.81 1.655 10.81 8.565;  wire m1 0.23 11.685 1.32 11.685 8.9;  wire m1 0.23 11.255 1.32 11.255 2.7
    wire m1 0.26 12.23 8.885 12.23 12.22

    # core sources, then each track with the lines it meets
    foreach x {2.715 7.835} {wire m1 0.23 $x 0.24 $x 0.9}
    foreach x {3.145 4.565 5.425 6.845 8.265 9.405 10.265 11.255 13.105} {wire m1 0.23 $x 10.9 $x 13.8}
    foreach {y x0 x1 vias} {
        0.78 0 18 {}   1.26 2.27 17.7 {2.27}   1.74 0 18 {0.445}   2.22 0 18 {}   2.7 4.565 18 {4.565 5.425 11.255}
        7.98 1.0 17.6 {1.0}   8.46 8.415 16.9 {8.415 9.835}   11.26 0 18 {0.445}   11.74 0 18 {5.97}
        12.22 0 18 {12.23}   12.7 0 18 {7.39}   13.18 0 18 {2.27}
    } {wire m2 0.28 $x0 $y $x1 $y;  foreach x $vias {via $x $y 1 2}}

    # Band capacitors, top plates joined on metal4 and brought down at x 16.3,
    # 1.34 um clear of every plate. Each bottom plate takes its switch through a
    # stack past the plate's top edge.
    mim 0.74 7.7 2.6;  mim 4.82 6.7 3.6;  mim 9.9 5.5 4.8
    foreach x {2.715 7.835 12.675} {rect m3 [expr {$x - 0.2}] 10.2 [expr {$x + 0.2}] 10.8;  via $x 10.6 1 3}
    rect m4 1.1 9.6 16.5 10.0;  rect m4 16.1 5.5 16.5 10.0

    # pre-driver output and aux input rise to the drive on metal3
    wire m3 0.3 16.9 8.46 16.9 20.82;  wire m3 0.3 17.6 7.98 17.6 22.64
    foreach {x y} {16.9 8.46  16.9 20.82  17.6 7.98} {via $x $y 2 3}
}

# Stage: half a, half b mirrored, the shared footer, the cross wiring (X1 at
# 6.06 from ring node a to the cross-pair gate of b, X2 at 7.02 the reverse).
proc stage {} {
    load subring_stage;  place subring_half 0 0;  place subring_half 36 0 h
    mos nlvt 13.175 0.9 24 0.5 12 t 12.875;  wire m1 0.26 12.875 3.235 12.875 0.78;  via 12.875 0.78 1 2
    for {set j 0} {$j <= 12} {incr j} {
        set x [expr {13.32 + 0.78 * $j}]
        if {$j % 2} {via $x 2.7 1 2} else {wire m1 0.23 $x 0.24 $x 0.9}
    }
    wire m2 0.28 1.725 6.06 25.19 6.06;  wire m2 0.28 10.81 7.02 34.275 7.02
    foreach x {1.725 3.145 4.995 6.415 7.39 8.96 11.685 25.19} {via $x 6.06 1 2}
    foreach x {34.275 32.855 31.005 29.585 28.61 27.04 24.315 10.81} {via $x 7.02 1 2}
    foreach {x y} {16.3 6.06  19.7 7.02} {
        rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] 5.5;  pad m3 $x $y 0.25 0.25;  via $x $y 2 4
    }

    # The hold gate of half b is a dummy on VSS.
    wire m1 0.26 33.73 0.24 33.73 1.26
}

# -----------------------------------------------------------------------------
# Sub-ring: periphery, join strip, two rows of four stages
# -----------------------------------------------------------------------------

# Stage k sits in column c at x 33 + 36 c: the top row runs 0 to 3 rightwards,
# the bottom row (flipped about y 0) 4 to 7 leftwards, and every other column is
# mirrored so that each link is one pitch long.
proc subring {} {
    load subring;  place subring_periphery 0 -21.4
    foreach {x orient} {33 {}  105 h  105 {}  177 h  141 v  141 180  69 v  69 180} {place subring_stage $x 0 $orient}

    # Links: track, then each end as x from 33 with 1 for a line (via1) or 2 for
    # a vertical (via2); then the verticals of the turn (3 to 4) and wrap (7 to 0).
    set x0 33.0
    foreach {y a ka b kb} {
        3.18 4.12 1 19.0 2      3.18 31.005 1 67.88 1    3.18 76.995 1 112.12 1
        3.18 112.995 1 125.0 2  3.18 127.0 2 139.005 1
        4.14 4.995 1 40.12 1    4.14 40.995 1 76.12 1    4.14 103.005 1 139.88 1
        5.1 17.1 2 31.88 1      5.1 67.005 1 103.88 1
        -3.18 4.12 1 40.995 1   -3.18 67.88 1 103.005 1  -3.18 112.12 1 125.0 2   -3.18 127.0 2 139.88 1
        -4.14 4.995 1 17.1 2    -4.14 19.0 2 31.005 1    -4.14 31.88 1 67.005 1   -4.14 76.12 1 112.995 1
        -5.1 40.12 1 76.995 1   -5.1 103.88 1 139.005 1
    } {
        wire m2 0.28 [expr {$x0 + $a}] $y [expr {$x0 + $b}] $y
        foreach x [list $a $b] k [list $ka $kb] {via [expr {$x0 + $x}] $y $k [expr {$k + 1}]}
    }
    foreach {x y0 y1} {17.1 -4.14 5.1  19.0 -4.14 3.18  125.0 -3.18 3.18  127.0 -3.18 3.18} {wire m3 0.3 [expr {$x0 + $x}] $y0 [expr {$x0 + $x}] $y1}

    # common-node straps on metal5, fed from the drive's track (y 18.9) at a slot
    foreach {name x y} {
        vc0 5.0 14.84   vc8 31.0 17.08   vc10 103.0 15.96  vc11 113.0 15.96  vc3 139.0 15.96
        vc9 41.0 20.44  vc1 67.0 20.44   vc2 77.0 20.44
        vc12 135.0 -14.84  vc4 117.0 -17.08  vc13 81.0 -19.32  vc6 45.0 -19.32  vc14 63.0 -19.32
        vc7 27.0 -19.32   vc15 9.0 -19.32   vc5 99.0 -21.56
    } {
        set x [expr {$x0 + $x}]
        set track [expr {$y > 0 ? 18.9 : -18.9}]
        wire m5 1.6 $x -23.4 $x 23.4;  via $x $track 2 3;  wire m3 0.38 $x $track $x $y;  via $x $y 3 5;  pin $name m5 $x 23.0
    }

    # aux spurs on metal4, strap (via4) to aux riser (via3), one slot each, no
    # two of opposite phase side by side
    foreach {y s h} {
        14.84 5.0 125.6   15.96 99.0 17.6   17.08 31.0 126.4  18.2 81.0 18.4
        19.32 27.0 89.6   20.44 45.0 54.4   21.56 9.0 90.4    22.68 63.0 53.6
        -14.84 135.0 18.4  -15.96 41.0 125.6  -17.08 117.0 17.6  -18.2 67.0 126.4
        -19.32 103.0 90.4  -20.44 113.0 53.6  -21.56 77.0 89.6   -22.68 139.0 54.4
    } {
        wire m4 0.3 [expr {$x0 + $s}] $y [expr {$x0 + $h}] $y;  via [expr {$x0 + $s}] $y 4 5;  via [expr {$x0 + $h}] $y 3 4
    }

    # Join strip: each periphery output rises on its own metal3 line to the buses
    # of both rows; no line has its output level with the bus of a line to its right.
    foreach {x out buses} {
        20.95 -18.34 {0.78 -0.78}       21.65 -17.86 {1.74 -1.74}       22.35 -15.46 {1.26}
        23.05 -6.82 {20.34 -20.34}      23.75 -17.38 {11.74 -11.74}     24.45 -5.86 {19.38 -19.38}
        25.15 -6.34 {19.86 -19.86}      25.85 -14.98 {11.26 -11.26}     26.55 -9.34 {17.46 -17.46}
        27.25 -8.38 {17.94 -17.94}      27.95 -8.86 {18.42 -18.42}      28.65 -10.3 {12.7 -12.7}
        29.35 -10.78 {13.18 -13.18}     30.05 12.185 {2.22 -2.22}       30.75 -9.82 {12.22 -12.22}
    } {
        set ys [concat $out $buses]
        wire m2 0.28 20.6 $out $x $out;  wire m3 0.3 $x [::tcl::mathfunc::min {*}$ys] $x [::tcl::mathfunc::max {*}$ys]
        foreach y $ys {via $x $y 2 3;  if {$y != $out} {wire m2 0.28 $x $y [expr {$y == 1.26 ? $x0 + 2.27 : $x0}] $y}}
    }

    # rails: bottom row from the periphery, the rest down the join strip
    foreach {y0 y1} {-21.4 -20.92  -12.28 -11.32} {rect m1 20.6 $y0 32.73 $y1}
    foreach {y0 y1} {-23.64 -23.16  -14.52 -13.56  -0.48 0.48  13.56 14.52  23.16 23.64} {rect m1 31.2 $y0 $x0 $y1}
    wire m1 0.26 32.6 -11.8 32.6 -14.04;  wire m1 0.26 32.6 -21.16 32.6 -23.4
    wire m3 0.3 31.45 -14.04 31.45 14.04;  wire m3 0.3 32.15 -23.4 32.15 23.4
    foreach {x y} {31.45 -14.04  31.45 14.04  32.15 -23.4  32.15 0  32.15 23.4} {via $x $y 1 3}

    # Hold gates of half a: stage 0 on hold0, the others on VSS
    foreach {x y} {69.73 1.26  74.27 1.26  141.73 1.26  110.27 -1.26  105.73 -1.26  38.27 -1.26  33.73 -1.26} {
        wire m1 0.26 [expr {$x0 + $x}] $y [expr {$x0 + $x}] [expr {$y > 0 ? 0.24 : -0.24}]
    }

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
