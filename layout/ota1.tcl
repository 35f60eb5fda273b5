# First OTA layout for Magic on the IHP SG13G2 kit. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota1.tcl

drc off
load ota1 -force
box 0 0 0 0

# drawing aids, all in um

proc um {value} { return [format "%.3fum" $value] }

proc r {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc sq {layer x y half} {
    r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { sq m1 $x $y 0.15; sq m2 $x $y 0.15; sq via1 $x $y 0.1 }
proc via2 {x y} { sq m2 $x $y 0.2; sq m3 $x $y 0.15; sq via2 $x $y 0.1 }
proc via3 {x y} { sq m3 $x $y 0.2; sq m4 $x $y 0.2; sq via3 $x $y 0.1 }
proc via4 {x y} { sq m4 $x $y 0.2; sq m5 $x $y 0.2; sq via4 $x $y 0.1 }

proc pcon {x y} { sq poly $x $y 0.15; sq pc $x $y 0.08; sq m1 $x $y 0.13 }

# vertical Metal1 strap, horizontal Metal2 track, vertical Metal3 riser
proc col {x y0 y1} { r m1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1 }
proc bus {y x0 x1} { r m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }
proc riser {x y0 y1} { r m3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1 }

# A strip is one active area with n gates of length l and n + 1 contacted
# diffusions, each 0.4 um long (0.16 um contact, 0.12 um to the gate).
proc dx {x0 l i} { return [expr {$x0 + $i * ($l + 0.4) + 0.2}] }
proc gx {x0 l i} { return [expr {$x0 + 0.4 + ($i - 1) * ($l + 0.4)}] }
proc gc {x0 l i} { return [expr {[gx $x0 $l $i] + $l / 2.0}] }

proc strip {diff contact x0 y0 w l n} {
    r $diff $x0 $y0 [expr {$x0 + $n * $l + ($n + 1) * 0.4}] [expr {$y0 + $w}]
    for {set i 1} {$i <= $n} {incr i} {
        set g [gx $x0 $l $i]
        r poly $g [expr {$y0 - 0.18}] [expr {$g + $l}] [expr {$y0 + $w + 0.18}]
    }
    for {set i 0} {$i <= $n} {incr i} {
        set c [dx $x0 $l $i]
        r $contact [expr {$c - 0.08}] [expr {$y0 + 0.07}] [expr {$c + 0.08}] [expr {$y0 + $w - 0.07}]
        r m1 [expr {$c - 0.08}] [expr {$y0 + 0.02}] [expr {$c + 0.08}] [expr {$y0 + $w - 0.02}]
    }
}

# gate i contacted just below (or above) the strip and taken to a track
proc gate_contact {x0 y0 l i} {
    set g [gx $x0 $l $i]
    r poly $g [expr {$y0 - 0.48}] [expr {$g + $l}] $y0
    pcon [gc $x0 $l $i] [expr {$y0 - 0.33}]
}

proc gate_down {x0 y0 l i track} {
    set c [gc $x0 $l $i]
    gate_contact $x0 $y0 $l $i
    col $c $track [expr {$y0 - 0.33}]
    via1 $c $track
}

proc gate_up {x0 y0 w l i track} {
    set g [gx $x0 $l $i]
    set c [gc $x0 $l $i]
    set top [expr {$y0 + $w}]
    r poly $g $top [expr {$g + $l}] [expr {$top + 0.48}]
    pcon $c [expr {$top + 0.33}]
    col $c [expr {$top + 0.33}] $track
    via1 $c $track
}

# dummy gate i tied below the strip to its neighbouring diffusion j
proc tie_down {x0 y0 l i j} {
    set c [gc $x0 $l $i]
    set d [dx $x0 $l $j]
    gate_contact $x0 $y0 $l $i
    col $d [expr {$y0 - 0.46}] [expr {$y0 + 0.1}]
    r m1 [expr {min($c, $d) - 0.13}] [expr {$y0 - 0.46}] [expr {max($c, $d) + 0.13}] [expr {$y0 - 0.2}]
}

# diffusion i strapped to a Metal2 track, or into a Metal1 rail
proc strap {x0 y0 w l i track} {
    set c [dx $x0 $l $i]
    if {$track > $y0} { col $c [expr {$y0 + $w - 0.1}] $track } else { col $c $track [expr {$y0 + 0.1}] }
    via1 $c $track
}

proc strap_rail {x0 y0 w l i rail} {
    set c [dx $x0 $l $i]
    if {$rail > $y0} { col $c [expr {$y0 + $w - 0.1}] $rail } else { col $c $rail [expr {$y0 + 0.1}] }
}

# MIM capacitor by the corner of its MIM layer: Metal5 bottom plate, Vmim
# field under a TopMetal1 top plate
proc mim {x0 y0 w l} {
    r m5 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x0 + $w + 0.6}] [expr {$y0 + $l + 0.6}]
    r mimcap $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]
    r mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x0 + $w - 0.2}] [expr {$y0 + $l - 0.2}]
}

# top-plate landing: TopMetal1 pad, TopVia1 and a Metal5 island, with the
# Via4 and Via3 to Metal3 at (x, y), 0.8 um below the TopVia1
proc island {x y} {
    r m5 [expr {$x - 0.6}] [expr {$y - 0.4}] [expr {$x + 0.6}] [expr {$y + 1.4}]
    sq via5 $x [expr {$y + 0.8}] 0.31
    r m6 [expr {$x - 1.0}] [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$y + 1.8}]
    via4 $x $y
    via3 $x $y
}

proc rail {layer y x0 x1} { r $layer $x0 $y $x1 [expr {$y + 0.8}] }

# substrate tie under a VSSA rail, well tie under a VDDA rail
proc ptap {y x0 x1} {
    r psd $x0 [expr {$y + 0.2}] $x1 [expr {$y + 0.6}]
    r psc [expr {$x0 + 0.12}] [expr {$y + 0.32}] [expr {$x1 - 0.12}] [expr {$y + 0.48}]
}
proc ntap {y x0 x1} {
    r nsd $x0 [expr {$y + 0.2}] $x1 [expr {$y + 0.6}]
    r nsc [expr {$x0 + 0.12}] [expr {$y + 0.32}] [expr {$x1 - 0.12}] [expr {$y + 0.48}]
}

set width 100.0
set top 186.2

# supplies: VSSA on both edges and in the NMOS rows, VDDA rails between
r m1 0 0 0.8 $top
r m1 [expr {$width - 0.8}] 0 $width $top
foreach y {0.0 12.6 45.0 163.4} {
    rail m1 $y 0 $width
    ptap $y 1.2 [expr {$width - 1.2}]
}
foreach y {79.4 114.2 175.4} { rail m1 $y 1.2 [expr {$width - 1.2}] }

# ---------------------------------------------------------------- NMOS mirrors
# 5 um fingers as in the schematic, so that every mirror ratio holds. Gates
# on IBN and CMG below, drains on tracks above, sources into the rail.
set y 3.2; set w 5.0; set l 2.0

# M7: VSSA [M7] OUTP [M7] VSSA ... OUTP [M7] VSSA, and M8 the same on OUTN
foreach {x drain} {19.6 8.9 65.2 9.5} {
    strip ndiff ndc $x $y $w $l 6
    foreach i {1 2 3 4 5 6} { gate_down $x $y $l $i 1.6 }
    foreach i {1 3 5} { strap $x $y $w $l $i $drain }
    foreach i {0 2 4 6} { strap_rail $x $y $w $l $i 0.4 }
}

# IBN diode and tail, MB at both ends of MT:
#   IBN [dummy] IBN [MB] VSSA [MT] TAIL [MT] VSSA ... TAIL [MT] VSSA [MB] IBN [dummy] IBN
set x 35.4
strip ndiff ndc $x $y $w $l 12
tie_down $x $y $l 1 0
tie_down $x $y $l 12 12
for {set i 2} {$i <= 11} {incr i} { gate_down $x $y $l $i 1.6 }
foreach i {0 1 11 12} { strap $x $y $w $l $i 1.6 }
foreach i {3 5 7 9} { strap $x $y $w $l $i 10.1 }
foreach i {2 4 6 8 10} { strap_rail $x $y $w $l $i 0.4 }

# MNB: VBP [MNB] VSSA
set x 15.6
strip ndiff ndc $x $y 5.0 $l 1
gate_down $x $y $l 1 1.6
strap $x $y 5.0 $l 0 10.7
strap_rail $x $y 5.0 $l 1 0.4

# MC: VSSA [MC] PG [MC] VSSA, gates on CMG
set x 81.6
strip ndiff ndc $x $y 4.35 $l 2
foreach i {1 2} { gate_down $x $y $l $i 2.2 }
strap $x $y 4.35 $l 1 11.9
foreach i {0 2} { strap_rail $x $y 4.35 $l $i 0.4 }

# MZB: VSSA [MZB] ZG
set x 88.4
strip ndiff ndc $x $y 3.5 $l 1
gate_down $x $y $l 1 1.6
strap $x $y 3.5 $l 1 11.3
strap_rail $x $y 3.5 $l 0 0.4

bus 1.6 0 89.95
bus 2.2 51.0 $width
bus 8.9 0 31.95
bus 9.5 67.65 $width
bus 10.1 42.65 57.35
bus 10.7 5.4 15.95
bus 11.3 90.85 94.6
bus 11.9 84.05 95.8

# ---------------------------------------------------------------- input pair
# Two rows of 45/10 split in 11.25 um fingers, crossed so that each device
# has one drain-sharing pair in each row (common centroid in x and y):
#   row A: TAIL [dummy] TAIL [M1] FP [M1] TAIL [M2] FN [M2] TAIL [dummy] TAIL
#   row B: TAIL [dummy] TAIL [M2] FN [M2] TAIL [M1] FP [M1] TAIL [dummy] TAIL
# The dummies are tied to TAIL, so each is shorted.
set x 18.6; set w 11.25; set l 10.0

#   row  gates 2, 3  gates 4, 5  drain 2  drain 4  TAIL
foreach {y g23 g45 d2 d4 tail} {
    15.8 14.1        14.7        27.75    28.95    28.35
    31.2 30.15       29.55       44.35    43.15    43.75
} {
    strip ndiff ndc $x $y $w $l 6
    tie_down $x $y $l 1 0
    tie_down $x $y $l 6 6
    foreach i {2 3} { gate_down $x $y $l $i $g23 }
    foreach i {4 5} { gate_down $x $y $l $i $g45 }
    strap $x $y $w $l 2 $d2
    strap $x $y $w $l 4 $d4
    foreach i {0 1 3 5 6} { strap $x $y $w $l $i $tail }
}

# INP 14.1 and 29.55, INN 14.7 and 30.15, FP 27.75 and 43.15, FN 28.95 and 44.35,
# TAIL between them
bus 14.1 0 44.95
bus 14.7 55.05 $width
bus 27.75 16.0 39.75
bus 28.95 60.25 84.0
bus 28.35 18.65 81.35
bus 29.55 14.0 65.75
bus 30.15 34.25 86.0
bus 43.15 16.0 60.55
bus 44.35 39.45 84.0
bus 43.75 18.65 81.35

# ---------------------------------------------------------------- loads
# 12.25/7 fingers in two rows. The drains are shared in pairs, FP FN FN FP in
# the lower row and FN FP FP FN in the upper one, so M3 and M4, and M3A and
# M4A on their own, are common centroid in x and y. MBP sits at the left end
# of both rows and a dummy at the right end:
#   lower: VBP [MBP] VDDA [M3B] FP [M3A] VDDA [M4B] FN [M4B] VDDA [M4A] FN [M4B] VDDA [M3B] FP [M3B] VDDA [dummy] VDDA
#   upper: the same gates, M3 and M4 exchanged
# Fingers wider than about 12.5 um fall off a cliff in the kit's PMOS model
# (a 30 um finger carries a thirtieth of the current of six 5 um fingers at
# the same Vsg),
# so no PMOS finger here is wider than 12.5 um.
r nwell 11.4 46.3 88.6 80.6
ntap 46.5 11.8 88.2
r m1 11.8 46.6 88.2 47.2
col 12.0 46.6 79.4

set x 12.8; set w 12.25; set l 7.0
foreach {y vbp pg fp fn} {49.4 47.8 48.4 62.35 62.95 65.15 63.55 64.15 78.1 78.7} {
    strip pdiff pdc $x $y $w $l 10
    foreach i {1 2 4 5 7 8 9} { gate_down $x $y $l $i $vbp }
    foreach i {3 6} { gate_down $x $y $l $i $pg }
    tie_down $x $y $l 10 10
    strap $x $y $w $l 0 $vbp
    if {$y < 60} { set near $fp; set far $fn } else { set near $fn; set far $fp }
    foreach i {2 8} { strap $x $y $w $l $i $near }
    foreach i {4 6} { strap $x $y $w $l $i $far }
}

# sources of the lower row straight up into the upper row, and on to the VDDA rail
foreach i {1 3 5 7 9 10} {
    col [dx $x $l $i] 61.55 65.25
    strap_rail $x 65.15 $w $l $i 79.8
}
ntap 79.4 11.8 88.2

bus 47.8 5.4 76.05
bus 48.4 31.35 95.8
bus 62.35 16.0 72.35
bus 62.95 42.45 84.0
bus 63.55 5.4 76.05
bus 64.15 31.35 95.8
bus 78.1 16.0 57.55
bus 78.7 27.65 84.0

# ---------------------------------------------------------------- output stage
# M5 and M6 300/0.5 as 24 fingers of 12.5 um each, in two rows of
# drain-sharing pairs, A B B A A B B A A B B A below and the reverse above:
#   VDDA [pair 0] VDDA [pair 1] VDDA ... [pair 11] VDDA
r nwell 31.5 80.6 68.6 115.4
set x 39.0; set w 12.5; set l 0.5
foreach {y gp gn dp dn sides} {
    83.7 80.9 81.5 96.9 97.5 {A B B A A B B A A B B A}
    99.7 98.1 98.7 112.9 113.5 {B A A B B A A B B A A B}
} {
    strip pdiff pdc $x $y $w $l 24
    for {set k 0} {$k < 12} {incr k} {
        if {[lindex $sides $k] eq "A"} { set gate $gp; set drain $dp } else { set gate $gn; set drain $dn }
        gate_down $x $y $l [expr {2 * $k + 1}] $gate
        gate_down $x $y $l [expr {2 * $k + 2}] $gate
        strap $x $y $w $l [expr {2 * $k + 1}] $drain
    }
}
for {set i 0} {$i <= 24} {incr i 2} {
    strap_rail $x 83.7 $w $l $i 79.8
    col [dx $x $l $i] 96.1 99.8
    strap_rail $x 99.7 $w $l $i 114.6
}
ntap 114.2 31.9 68.2

# MZA, the replica at the M5 density: ZA [MZA] VDDA [MZA] ZA [MZA] VDDA
set x 35.2; set y 83.7; set w 10.0
strip pdiff pdc $x $y $w $l 3
foreach i {1 2 3} { gate_contact $x $y $l $i }
foreach i {0 2} { col [dx $x $l $i] 83.24 83.8 }
r m1 35.27 83.24 37.78 83.5
col 37.2 82.1 83.3
via1 37.2 82.1
foreach i {1 3} { strap_rail $x $y $w $l $i 114.6 }

# MX1, MX2 cross-coupled: FP [MX1, gate FN] VDDA [MX2, gate FP] FN
set x 31.9; set w 1.0
strip pdiff pdc $x $y $w $l 2
gate_down $x $y $l 1 81.5
gate_down $x $y $l 2 80.9
strap $x $y $w $l 0 80.9
strap $x $y $w $l 2 81.5
strap_rail $x $y $w $l 1 79.8

# MDP, PG diode: PG [MDP] VDDA [MDP] PG
set x 62.0; set w 8.8; set l 2.5
strip pdiff pdc $x $y $w $l 2
foreach i {1 2} { gate_down $x $y $l $i 82.1 }
foreach i {0 2} { strap $x $y $w $l $i 82.1 }
strap_rail $x $y $w $l 1 79.8

# nulling devices in wells of their own on FP and FN:
#   ZP [MZ1] FP [MZ1] ZP [MZ1] FP [MZ1] ZP
set y 85.0; set w 10.0; set l 0.5
foreach {x f t} {25.0 80.9 24.2 71.0 81.5 75.8} {
    strip pdiff pdc $x $y $w $l 4
    foreach i {1 2 3 4} { gate_down $x $y $l $i 82.7 }
    foreach i {1 3} { strap $x $y $w $l $i $f }
    foreach i {0 2 4} { strap $x $y $w $l $i 95.7 }
    bus 95.7 [expr {$x + 0.05}] [expr {$x + 3.95}]
    r nsd [expr {$t - 0.2}] $y [expr {$t + 0.2}] [expr {$y + $w}]
    r nsc [expr {$t - 0.08}] [expr {$y + 0.12}] [expr {$t + 0.08}] [expr {$y + $w - 0.12}]
    col $t $f [expr {$y + $w}]
    via1 $t $f
    r nwell [expr {min($x, $t) - 0.6}] [expr {$y - 0.4}] [expr {max($x + 4.0, $t) + 0.6}] [expr {$y + $w + 0.4}]
}

# MZD, in a well on ZA: ZG [MZD] ZA
set x 19.6; set w 4.0; set l 1.0
strip pdiff pdc $x $y $w $l 1
gate_down $x $y $l 1 82.7
strap $x $y $w $l 0 82.7
strap $x $y $w $l 1 82.1
r nsd 19.8 89.6 21.4 90.0
r nsc 19.92 89.72 21.28 89.88
r m1 19.8 89.55 21.4 90.05
col 21.2 88.9 90.05
r nwell 19.2 84.6 21.9 90.45

bus 80.9 16.0 60.5
bus 81.5 32.4 84.0
bus 82.1 21.05 37.35
bus 82.1 62.05 95.8
bus 82.7 19.65 94.6
bus 96.9 3.0 60.05
bus 97.5 41.75 97.0
bus 98.1 16.0 58.7
bus 98.7 39.5 84.0
bus 112.9 3.0 58.25
bus 113.5 39.95 97.0

# ---------------------------------------------------------------- risers
riser 3.0 8.9 167.7
riser 6.6 1.6 170.7
riser 5.4 10.7 63.55
riser 14.0 14.1 29.55
riser 16.0 27.75 98.1
riser 50.0 10.1 43.75
riser 84.0 28.95 98.7
riser 86.0 14.7 30.15
riser 94.6 11.3 82.7
riser 95.8 11.9 82.1
riser 97.0 9.5 167.7
riser 51.0 2.2 184.0
riser 49.0 114.6 175.8

foreach {x ys} {
    3.0 {8.9 96.9 112.9 167.7}
    6.6 {1.6 170.7}
    5.4 {10.7 47.8 63.55}
    14.0 {14.1 29.55}
    16.0 {27.75 43.15 62.35 78.1 80.9 98.1}
    50.0 {10.1 28.35 43.75}
    84.0 {28.95 44.35 62.95 78.7 81.5 98.7}
    86.0 {14.7 30.15}
    94.6 {11.3 82.7}
    95.8 {11.9 48.4 64.15 82.1}
    97.0 {9.5 97.5 113.5 167.7}
    51.0 {2.2}
    27.0 {95.7}
    73.0 {95.7}
} { foreach y $ys { via2 $x $y } }

# VDDA from the output-stage rail up to the switch row
foreach y {114.6 175.8} { via1 49.0 $y; via2 49.0 $y }

# ---------------------------------------------------------------- Miller capacitors
# 44 x 44 um each. The bottom plate (Metal5) is on the output, which drives it,
# and the top plate on ZP or ZN, so the plate's substrate capacitance loads
# the output and not the nulling node.
mim 1.8 118.0 44.0 44.0
mim 54.2 118.0 44.0 44.0

# bottom plates to OUTP and OUTN through a tab below each plate
foreach x {3.0 97.0} {
    r m5 [expr {$x - 0.6}] 115.6 [expr {$x + 0.6}] 117.4
    via4 $x 116.0
    via3 $x 116.0
}

# top plates down to the nulling devices
foreach x {27.0 73.0} {
    island $x 115.4
    r m6 [expr {$x - 1.0}] 117.2 [expr {$x + 1.0}] 118.2
    riser $x 95.7 115.4
}

# ---------------------------------------------------------------- CMFB
# Switches as transmission gates, NMOS in one row and PMOS above it, each
# diffusion joined straight through and put on its track in between. The two
# halves are mirror images.
r nwell 13.5 171.3 86.5 176.6
ntap 175.4 13.9 86.1

set l 0.13
proc tgate {x0 tracks gates_n gates_p} {
    global l
    strip ndiff ndc $x0 166.5 0.5 $l 2
    strip pdiff pdc $x0 172.0 1.0 $l 2
    foreach i {0 1 2} {
        set c [dx $x0 $l $i]
        col $c 166.6 172.9
        via1 $c [lindex $tracks $i]
    }
    foreach i {1 2} {
        gate_down $x0 166.5 $l $i [lindex $gates_n [expr {$i - 1}]]
        gate_up $x0 172.0 1.0 $l $i [lindex $gates_p [expr {$i - 1}]]
    }
}

# OUTP [P1] RPT [P2] VCM and CMS [P1] RPB [P2] IBN, mirrored on the N side
tgate 14.0 {167.7 168.3 169.5} {164.9 165.5} {174.1 174.7}
tgate 17.0 {170.1 168.9 170.7} {164.9 165.5} {174.1 174.7}
tgate 81.54 {170.7 168.9 170.1} {165.5 164.9} {174.7 174.1}
tgate 84.54 {169.5 168.3 167.7} {165.5 164.9} {174.7 174.1}

bus 164.9 0 85.65
bus 165.5 0 85.15
bus 174.1 0 85.65
bus 174.7 0 85.15
bus 167.7 3.0 14.35
bus 167.7 85.65 97.0
bus 168.3 12.85 14.88
bus 168.3 85.12 87.15
bus 168.9 11.95 17.88
bus 168.9 82.12 88.05
bus 169.5 0 84.89
bus 170.1 11.3 $width
bus 170.7 6.6 81.89

# sense capacitors CS (top plate on the output, bottom on CMS) and refresh
# capacitors CR (top RPT or RNT, bottom RPB or RNB), 8 x 8 um each. CMS is
# tied to CMG outside the cell, so the bottom-plate capacitance on CMS only
# adds to CCM.
mim 2.1 164.4 8.0 8.0
mim 2.1 174.8 8.0 8.0
mim 89.9 164.4 8.0 8.0
mim 89.9 174.8 8.0 8.0

foreach {x xi xb tab0 tab1 edge} {
    12.1 13.0 11.5 10.7 12.4 9.9
    87.9 87.0 88.5 87.6 89.3 90.1
} {
    # CS top plate to the output track, bottom plate to CMS
    island $x 167.7
    r m6 $edge 167.5 $x 169.5
    via2 $x 167.7
    r m5 [expr {($x < 50) ? 10.7 : 89.3}] 169.8 $xb 170.4
    via4 $xb 170.1
    via3 $xb 170.1
    via2 $xb 170.1
    # CR top plate to RPT or RNT, bottom plate to RPB or RNB
    island $xi 177.4
    r m6 $edge 177.2 $xi 179.2
    riser $xi 168.3 177.4
    via2 $xi 168.3
    r m5 $tab0 180.1 $tab1 180.7
    via4 $x 180.4
    via3 $x 180.4
    riser $x 168.9 180.4
    via2 $x 168.9
}

# CCM 17 x 17 um on CMG, bottom plate on VSSA
mim 41.5 165.4 17.0 17.0
island 51.0 184.0
r m6 50.0 182.2 52.0 184.0
r m5 39.4 163.4 41.5 165.0
via4 39.9 163.8
via3 39.9 163.8
via2 39.9 163.8
via1 39.9 163.8

# ---------------------------------------------------------------- ports
proc pin {name layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}
via1 1.6 79.8
r m2 0 79.65 1.9 79.95
pin VDDA m2 0 79.65 0.4 79.95
pin VSSA m1 0 0 0.8 0.8
pin INP m2 0 13.95 0.4 14.25
pin INN m2 99.6 14.55 $width 14.85
pin OUTP m2 0 8.75 0.4 9.05
pin OUTN m2 99.6 9.35 $width 9.65
pin VCM m2 0 169.35 0.4 169.65
pin IBN m2 0 1.45 0.4 1.75
pin CMS m2 99.6 169.95 $width 170.25
pin CMG m2 99.6 2.05 $width 2.35
pin P1 m2 0 164.75 0.4 165.05
pin P1B m2 0 173.95 0.4 174.25
pin P2 m2 0 165.35 0.4 165.65
pin P2B m2 0 174.55 0.4 174.85

select top cell
drc on
drc check
drc catchup
puts "Magic DRC count: [drc listall count total]"
file mkdir build/layout
gds write build/layout/ota1.gds
lef write build/layout/ota1.lef -hide
quit -noprompt
