# Error amplifier layout

# Generate every device before any unit change: under microns the generator draws undersized contacts
set pair_unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 12 l 6 nf 1 guard 1 topc 1 botc 0 viagb 100]
set mirror_unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 5 l 10 nf 1 guard 1 topc 0 botc 1 viagt 100]
set m6_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 10 l 0.5 nf 12 guard 1 topc 0 botc 1 viagt 100]
set copy_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 8 l 0.5 nf 1 guard 1 topc 0 botc 1 viagt 100]
set m5_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 12 l 2 nf 1 guard 1 topc 1 botc 0 viagb 100]
set sink_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 8 l 2 nf 1 guard 1 topc 1 botc 0 viagb 100]
set m15_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 2 nf 1 guard 1 topc 1 botc 0 viagb 100]
set m9_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 6 l 2 nf 1 guard 1 topc 1 botc 0 viagb 100]
set pulldown_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 1 topc 1 botc 0 viagb 100]
set mz_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 24.3 l 1 nf 1 guard 1 topc 1 botc 0 viagb 100]
set m11_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 16 l 1 nf 1 guard 1 topc 1 botc 0 viagb 100]
set cc_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 31 l 31]
set pullup_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.5 nf 1 guard 1 topc 0 botc 1 viagt 100]

load erramp
units microns
box values 0 0 0 0

proc place {cell name x y} {
    set instance [getcell $cell 0 child 0 0 parent ${x}um ${y}um]
    select cell $instance
    identify $name
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Metal1 on a source or drain strip, up to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Strip centres of a one-finger device, and its gate bar
proc left {x l} { expr {$x - $l / 2.0 - 0.145} }
proc right {x l} { expr {$x + $l / 2.0 + 0.145} }
proc ngate {y w} { expr {$y + $w / 2.0 + 0.12} }
proc pgate {y w} { expr {$y - $w / 2.0 - 0.14} }

# Centre of a pfet whose tap ring meets the VDDI rail
proc under_rail {w} { expr {78.74 - $w / 2.0} }

# Strip to the tap ring below an nfet or above a pfet
proc nring {x y w} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - $w / 2.0 - 0.6}] [expr {$x + 0.115}] [expr {$y - $w / 2.0 - 0.1}]
}
proc pring {x y w} {
    rect metal1 [expr {$x - 0.115}] [expr {$y + $w / 2.0 + 0.1}] [expr {$x + 0.115}] [expr {$y + $w / 2.0 + 0.6}]
}

# Gate bar to the right strip, for diodes and dummies
proc ndiode {x y w l} {
    set gate [ngate $y $w]
    rect metal1 [expr {$x + $l / 2.0 - 0.1}] [expr {$y + $w / 2.0 - 0.4}] [expr {$x + $l / 2.0 + 0.26}] [expr {$gate + 0.115}]
}
proc pdiode {x y w l} {
    set gate [pgate $y $w]
    rect metal1 [expr {$x + $l / 2.0 - 0.1}] [expr {$gate - 0.115}] [expr {$x + $l / 2.0 + 0.26}] [expr {$y - $w / 2.0 + 0.4}]
}

# Tap of a deep n-well ring, on its top side
proc welltap {x y} {
    rect locali [expr {$x - 0.2}] [expr {$y - 0.165}] [expr {$x + 0.2}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
}

# Deep n-well around a p-well region; the kit's drawing runs in internal units
proc deepwell {x1 y1 x2 y2} {
    units internal
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    sky130::deep_nwell_draw
    units microns
}

# Channel tracks: A between the nfet row and the middle band, B above it
array set track {
    WAKEA 14 NBIAS 15 START 16 NS 17 NRA 18 XA 19 VREFA 20 OUT1A 21 INP 22 INM 23
    VDDI 59 OUT1 60 N1 61 VREF 62 CZ 63 VGZ 64 X 65 NR 66 WAKE 67 LIFTB 68
}

# Input pair: two rows of W = 12 units, ABBA over BAAB, dummies at the ends, in its own deep n-well
set pair_x0 5.8
set pair_y0 28.2
set pair_rows {{D A B B A D} {D B A A B D}}
set n1_x 50.6
set out1_x 51.6
set inp_x 52.6
set inm_x 53.6
set units_of_m1 0
set units_of_m2 0
set dummies 0
for {set row 0} {$row < 2} {incr row} {
    set y [expr {$pair_y0 + 6.715 + 13.43 * $row}]
    set gate [ngate $y 12]
    set inm_y [expr {$y + 4.5}]
    set inp_y [expr {$y + 3.3}]
    set n1_y [expr {$y + 0.5}]
    set out1_y [expr {$y - 2.5}]
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {$pair_x0 + 7.6 * $column}]
        set kind [lindex $pair_rows $row $column]
        set source [left $x 6]
        set drain [right $x 6]
        nring $source $y 12
        switch $kind {
            D {
                place $pair_unit XDUMMY_PAIR$dummies $x $y
                incr dummies
                nring $drain $y 12
                ndiode $x $y 12 6
            }
            A {
                place $pair_unit XM1_$units_of_m1 $x $y
                incr units_of_m1
                via1 $drain $n1_y
                via1 $x $gate
                vwire metal2 $x $inm_y $gate
            }
            B {
                place $pair_unit XM2_$units_of_m2 $x $y
                incr units_of_m2
                via1 $drain $out1_y
                stack $x $gate
                vwire metal3 $x $inp_y $gate 0.4
                via2 $x $inp_y
            }
        }
    }

    # Row tracks out to the verticals past the well
    hwire metal2 $inm_y 9.6 [expr {$inm_x + 0.2}]
    hwire metal2 $inp_y 9.6 [expr {$inp_x + 0.2}]
    hwire metal2 $n1_y 9.6 [expr {$n1_x + 0.2}]
    hwire metal2 $out1_y 9.6 [expr {$out1_x + 0.2}]
    via2 $inm_x $inm_y
    via2 $inp_x $inp_y
    via2 $n1_x $n1_y
    via2 $out1_x $out1_y

    # Tap ring below the row carries TAIL
    set ring_y [expr {$y - 6.63}]
    hwire metal1 $ring_y 2.11 47.49 0.23
    if {$row == 0} { set tail_y $ring_y }
}
deepwell 0.22 26.42 49.38 56.84
welltap 3.0 56.87
vwire metal1 3.0 56.7 59.2
via1 3.0 $track(VDDI)

# Pair verticals to both channels
vwire metal3 $n1_x [expr {$pair_y0 + 7.0}] [expr {$track(N1) + 0.2}] 0.4
via2 $n1_x $track(N1)
vwire metal3 $out1_x [expr {$track(OUT1A) - 0.2}] [expr {$track(OUT1) + 0.2}] 0.4
via2 $out1_x $track(OUT1A)
via2 $out1_x $track(OUT1)
vwire metal3 $inp_x [expr {$track(INP) - 0.2}] [expr {$pair_y0 + 23.7}] 0.4
via2 $inp_x $track(INP)
vwire metal3 $inm_x [expr {$track(INM) - 0.2}] [expr {$pair_y0 + 24.9}] 0.4
via2 $inm_x $track(INM)

# Mirror: W = 5 units, ABBA with dummies, gates on M3's drains
set mirror_w 5
set mirror_y [under_rail $mirror_w]
set mirror_gate [pgate $mirror_y $mirror_w]
set mirror_out1_y [expr {$mirror_y + 0.9}]
set units_of_m3 0
set units_of_m4 0
set dummies 0
foreach kind {D A B B A D} column {0 1 2 3 4 5} {
    set x [expr {5.8 + 11.6 * $column}]
    set source [left $x 10]
    set drain [right $x 10]
    pring $source $mirror_y $mirror_w
    switch $kind {
        D {
            place $mirror_unit XDUMMY_MIRROR$dummies $x $mirror_y
            incr dummies
            pring $drain $mirror_y $mirror_w
            pdiode $x $mirror_y $mirror_w 10
        }
        A {
            place $mirror_unit XM3_$units_of_m3 $x $mirror_y
            incr units_of_m3
            pdiode $x $mirror_y $mirror_w 10
        }
        B {
            place $mirror_unit XM4_$units_of_m4 $x $mirror_y
            incr units_of_m4
            via1 $drain $mirror_out1_y
        }
    }
}
hwire metal1 $mirror_gate 12.42 57.18 0.23
vwire metal1 17.4 [expr {$track(N1) - 0.2}] $mirror_gate
via1 17.4 $track(N1)
hwire metal2 $mirror_out1_y 33.945 45.945
via2 40.6 $mirror_out1_y
vwire metal3 40.6 [expr {$track(OUT1) - 0.2}] [expr {$mirror_out1_y + 0.2}] 0.4
via2 40.6 $track(OUT1)

# M6: twelve fingers of W = 10
set m6_x 77.0
set m6_y 73.74
place $m6_cell XM6 $m6_x $m6_y
for {set finger 0} {$finger <= 12} {incr finger} {
    set x [expr {$m6_x - 4.74 + 0.79 * $finger}]
    if {$finger % 2 == 0} {
        pring $x $m6_y 10
    } else {
        via1 $x $m6_y
    }
}
hwire metal2 $m6_y 72.85 81.15
hwire metal1 [pgate $m6_y 10] 72.425 81.575 0.23
vwire metal1 $m6_x [expr {$track(OUT1) - 0.2}] [pgate $m6_y 10]
via1 $m6_x $track(OUT1)
via2 79.0 $m6_y
vwire metal3 79.0 [expr {$track(VREF) - 0.2}] [expr {$m6_y + 0.2}] 0.4
via2 79.0 $track(VREF)

# Copies of M6: M10 as the X diode, M12 and M14 on OUT1
set copy_y 74.74
set copy_gate [pgate $copy_y 8]
foreach {name x gate_net drain_net} {XM10 85.45 X {} XM12 89.55 OUT1 VGZ XM14 93.65 OUT1 NR} {
    place $copy_cell $name $x $copy_y
    pring [left $x 0.5] $copy_y 8
    vwire metal1 $x [expr {$track($gate_net) - 0.2}] $copy_gate
    via1 $x $track($gate_net)
    if {$drain_net eq ""} {
        pdiode $x $copy_y 8 0.5
    } else {
        set drain [right $x 0.5]
        stack $drain $copy_y
        vwire metal3 $drain [expr {$track($drain_net) - 0.2}] [expr {$copy_y + 0.2}] 0.4
        via2 $drain $track($drain_net)
    }
}

# Pull-ups: MPRE on OUT1 (WAKE), MLIFT on VGZ (LIFTB)
set pullup_y [under_rail 1]
foreach {name x drain_net gate_net} {XMPRE 97.75 OUT1 WAKE XMLIFT 101.85 VGZ LIFTB} {
    place $pullup_cell $name $x $pullup_y
    pring [left $x 0.5] $pullup_y 1
    set drain [right $x 0.5]
    stack $drain $pullup_y
    vwire metal3 $drain [expr {$track($drain_net) - 0.2}] [expr {$pullup_y + 0.2}] 0.4
    via2 $drain $track($drain_net)
    vwire metal1 $x [expr {$track($gate_net) - 0.2}] [pgate $pullup_y 1]
    via1 $x $track($gate_net)
}

# Nfet row on the VSS rail
place $m5_cell XM5 10.0 6.715
nring [left 10.0 2] 6.715 12
vwire metal1 10.0 [ngate 6.715 12] [expr {$track(NBIAS) + 0.2}]
via1 10.0 $track(NBIAS)
stack [right 10.0 2] 6.715
vwire metal3 [right 10.0 2] 6.515 [expr {$tail_y + 0.2}] 0.4
stack [right 10.0 2] $tail_y

place $m9_cell XM9 15.0 3.715
nring [left 15.0 2] 3.715 6
vwire metal1 15.0 [ngate 3.715 6] [expr {$track(NBIAS) + 0.2}]
via1 15.0 $track(NBIAS)
stack [right 15.0 2] 1.56
vwire metal3 [right 15.0 2] 1.36 [expr {$track(NS) + 0.2}] 0.4
via2 [right 15.0 2] $track(NS)

# START pull-down: MWK from NS to NW, M8 from NW to OUT1
place $pulldown_cell XMWK 19.5 1.215
vwire metal1 19.5 [ngate 1.215 1] [expr {$track(WAKEA) + 0.2}]
via1 19.5 $track(WAKEA)
stack [left 19.5 0.5] 1.06
vwire metal3 [left 19.5 0.5] 0.86 [expr {$track(NS) + 0.2}] 0.4
via2 [left 19.5 0.5] $track(NS)
via1 [right 19.5 0.5] 1.06

place $pulldown_cell XM8 24.0 1.215
vwire metal1 24.0 [ngate 1.215 1] [expr {$track(START) + 0.2}]
via1 24.0 $track(START)
via1 [left 24.0 0.5] 1.06
hwire metal2 1.06 [expr {[right 19.5 0.5] - 0.2}] [expr {[left 24.0 0.5] + 0.2}]
stack [right 24.0 0.5] 1.06
vwire metal3 [right 24.0 0.5] 0.86 [expr {$track(OUT1A) + 0.2}] 0.4
via2 [right 24.0 0.5] $track(OUT1A)

foreach {name x gate_net drain_net} {XM7 28.5 NBIAS VREFA XM13 33.5 NRA XA} {
    place $sink_cell $name $x 4.715
    nring [left $x 2] 4.715 8
    vwire metal1 $x [ngate 4.715 8] [expr {$track($gate_net) + 0.2}]
    via1 $x $track($gate_net)
    stack [right $x 2] 4.715
    vwire metal3 [right $x 2] 4.515 [expr {$track($drain_net) + 0.2}] 0.4
    via2 [right $x 2] $track($drain_net)
}

place $m15_cell XM15 38.5 2.715
nring [left 38.5 2] 2.715 4
ndiode 38.5 2.715 4 2
vwire metal1 38.5 [ngate 2.715 4] [expr {$track(NRA) + 0.2}]
via1 38.5 $track(NRA)

hwire metal1 -0.2 7.5 41.0 0.8

# Nulling device MZ and its replica M11, each in its own deep n-well with the body on its source
set mz_x 59.0
set m11_x 71.5
set island_y 40.0
place $mz_cell XMZ $mz_x $island_y
nring [left $mz_x 1] $island_y 24.3
stack [left $mz_x 1] 45.0
vwire metal3 [left $mz_x 1] 44.8 [expr {$track(OUT1) + 0.2}] 0.4
via2 [left $mz_x 1] $track(OUT1)
stack [right $mz_x 1] 45.0
vwire metal3 [right $mz_x 1] 44.8 [expr {$track(CZ) + 0.2}] 0.4
via2 [right $mz_x 1] $track(CZ)
vwire metal1 $mz_x [ngate $island_y 24.3] [expr {$track(VGZ) + 0.2}]
via1 $mz_x $track(VGZ)
deepwell 55.92 25.355 62.08 54.645
welltap 57.2 54.675
vwire metal1 57.2 54.55 59.2
via1 57.2 $track(VDDI)

place $m11_cell XM11 $m11_x $island_y
nring [left $m11_x 1] $island_y 16
ndiode $m11_x $island_y 16 1
stack [left $m11_x 1] $island_y
vwire metal3 [left $m11_x 1] 39.8 [expr {$track(X) + 0.2}] 0.4
via2 [left $m11_x 1] $track(X)
vwire metal1 $m11_x [ngate $island_y 16] [expr {$track(VGZ) + 0.2}]
via1 $m11_x $track(VGZ)
deepwell 68.42 29.505 74.58 50.495
welltap 69.7 50.525
vwire metal1 69.7 50.4 59.2
via1 69.7 $track(VDDI)

# Nets that cross the middle band
foreach {net x} {WAKE 54.6 VREF 63.5 X 64.7 NR 65.9} {
    vwire metal3 $x [expr {$track(${net}A) - 0.2}] [expr {$track($net) + 0.2}] 0.4
    via2 $x $track(${net}A)
    via2 $x $track($net)
}

# Cc: top plate on CZ, bottom plate on VREF through the kit's metal4 strip.
# The via3 pads stay 1.34 um clear of the bottom plate's metal3 (capm.11).
set cc_x 92.5
set cc_y 40.0
place $cc_cell XCC $cc_x $cc_y
vwire metal4 82.8 55.0 57.7 0.6
via3 82.8 57.4
vwire metal3 82.8 57.2 [expr {$track(CZ) + 0.2}] 0.4
via2 82.8 $track(CZ)
vwire metal4 108.67 55.3 57.7 0.6
via3 108.67 57.4
vwire metal3 108.67 57.2 [expr {$track(VREF) + 0.2}] 0.4
via2 108.67 $track(VREF)

# Channel tracks
foreach {net x1 x2} {
    WAKEA -3.0 54.8  NBIAS -3.0 28.7  START -3.0 24.2  NS 15.9 19.35  NRA 33.3 66.1  XA 34.4 64.9
    VREFA 29.4 63.7  OUT1A 24.2 51.8  INP -3.0 52.8  INM -3.0 53.8
    VDDI -2.7 69.9  OUT1 40.4 98.34  N1 17.2 50.8  VREF 63.3 108.87  CZ 59.4 83.0  VGZ 58.8 102.44
    X 64.5 85.65  NR 65.7 94.25  WAKE 54.4 97.95  LIFTB -3.0 102.05
} {
    hwire metal2 $track($net) $x1 $x2
}

# VDDI: rail over the pfet rings, down the left edge to its track
hwire metal1 79.7 -2.65 103.2 0.8
vwire metal1 -2.5 58.8 80.1
via1 -2.5 $track(VDDI)

# Ports, in the schematic's order
foreach {name layer x1 y1 x2 y2 use} {
    VDDI metal1 -2.65 79.3 -1.0 80.1 power
    VSS metal1 7.5 -0.6 9.0 0.2 ground
    NBIAS metal2 -3.0 14.85 -2.0 15.15 signal
    INM metal2 -3.0 22.85 -2.0 23.15 signal
    INP metal2 -3.0 21.85 -2.0 22.15 signal
    START metal2 -3.0 15.85 -2.0 16.15 signal
    LIFTB metal2 -3.0 67.85 -2.0 68.15 signal
    WAKE metal2 -3.0 13.85 -2.0 14.15 signal
    VREF metal2 107.5 61.85 108.87 62.15 signal
} index {1 2 3 4 5 6 7 8 9} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port use $use
    port class inout
}

# Name the inner nets too: an extraction that fails LVS keeps only drawn names, and the benches find devices by net
foreach {name layer x1 y1 x2 y2} {
    OUT1 metal2 41.0 59.85 42.0 60.15
    N1 metal2 18.0 60.85 19.0 61.15
    CZ metal2 60.0 62.85 61.0 63.15
    VGZ metal2 60.0 63.85 61.0 64.15
    X metal2 66.0 64.85 67.0 65.15
    NR metal2 67.0 65.85 68.0 66.15
    NS metal2 17.0 16.85 18.0 17.15
    NW metal2 21.0 0.91 22.0 1.21
} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}
box values 3.0 [expr {$tail_y - 0.115}] 4.0 [expr {$tail_y + 0.115}]
label TAIL c metal1

select top cell
file mkdir build/gds
gds write build/gds/erramp.gds
quit -noprompt
