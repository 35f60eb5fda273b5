# Comparator layout for Magic on the IHP SG13G2 kit. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator.tcl

drc off
load comparator -force
box 0 0 0 0

# drawing aids, all in um

proc um {value} { return [format "%.3fum" $value] }

proc r {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} {
    r m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pcon {x y} {
    r poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    r m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# vertical Metal1 strap, 0.16 um wide
proc col {x y0 y1} {
    r m1 [expr {$x - 0.08}] [expr {min($y0, $y1)}] [expr {$x + 0.08}] [expr {max($y0, $y1)}]
}

# horizontal Metal2 bus, 0.3 um high
proc bus {y x0 x1} {
    r m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# A strip is one active area with n gates of length l and n + 1 contacted
# diffusions, each 0.4 um long (0.16 um contact, 0.12 um to the gate).
proc dx {x0 l i} { return [expr {$x0 + $i * ($l + 0.4) + 0.2}] }
proc gx {x0 l i} { return [expr {$x0 + 0.4 + ($i - 1) * ($l + 0.4)}] }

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

# gate finger i stretched to a bar at ybar
proc stretch {x0 y0 w l i ybar} {
    set g [gx $x0 $l $i]
    if {$ybar < $y0} {
        r poly $g $ybar [expr {$g + $l}] $y0
    } else {
        r poly $g [expr {$y0 + $w}] [expr {$g + $l}] $ybar
    }
}

set width 25.0

# VSSA rail and substrate ties
r m1 0 0 $width 0.8
r psd 0.3 0.2 [expr {$width - 0.3}] 0.6
r psc 0.42 0.32 [expr {$width - 0.42}] 0.48

# tail mirror MB, MT: IBN [MB] VSSA [MT] TAIL [MT] VSSA [MB] IBN, one gate bar at IBN
set x 1.0; set y 2.0; set w 2.0; set l 2.0
strip ndiff ndc $x $y $w $l 4
foreach i {1 2 3 4} { stretch $x $y $w $l $i 4.48 }
r poly [gx $x $l 1] 4.18 [expr {[gx $x $l 4] + $l}] 4.48
pcon 4.8 4.33
foreach i {1 3} { col [dx $x $l $i] 0.4 [expr {$y + 0.1}] }
foreach i {0 4} { col [dx $x $l $i] [expr {$y + 1.0}] 5.15; via1 [dx $x $l $i] 5.15 }
col 4.8 4.33 5.15
via1 4.8 5.15
bus 5.15 0 11.0
col [dx $x $l 2] [expr {$y + 1.0}] 6.05
via1 [dx $x $l 2] 6.05

# latch ML1, ML2: OUTP [ML1] VSSA [ML2] OUTN [ML2] VSSA [ML1] OUTP
# ML2's gates meet on the lower bar, ML1's pass beside it to the upper one
set x 12.0; set y 2.0; set w 1.0; set l 0.5
strip ndiff ndc $x $y $w $l 4
foreach i {2 3} { stretch $x $y $w $l $i 3.48 }
foreach i {1 4} { stretch $x $y $w $l $i 3.96 }
r poly [gx $x $l 2] 3.18 [expr {[gx $x $l 3] + $l}] 3.48
r poly [gx $x $l 1] 3.66 [expr {[gx $x $l 4] + $l}] 3.96
pcon 13.55 3.33
pcon 14.0 3.81
foreach i {1 3} { col [dx $x $l $i] 0.4 [expr {$y + 0.1}] }
foreach i {0 4} { col [dx $x $l $i] [expr {$y + 0.5}] 4.75; via1 [dx $x $l $i] 4.75 }
col 13.55 3.33 4.75
via1 13.55 4.75
col [dx $x $l 2] [expr {$y + 0.5}] 5.45
via1 [dx $x $l 2] 5.45

# reset MR1, MR2: OUTP [MR1] VSSA [MR2] OUTN, gates on one bar below
set x 16.6; set y 2.0; set w 0.5; set l 0.13
strip ndiff ndc $x $y $w $l 2
foreach i {1 2} { stretch $x $y $w $l $i 1.52 }
r poly [gx $x $l 1] 1.52 18.6 1.82
pcon 18.45 1.67
r m1 18.32 1.54 $width 1.8
col [dx $x $l 1] 0.4 [expr {$y + 0.1}]
col [dx $x $l 0] [expr {$y + 0.25}] 4.75
via1 [dx $x $l 0] 4.75
col [dx $x $l 2] [expr {$y + 0.25}] 5.45
via1 [dx $x $l 2] 5.45
bus 4.75 12.0 20.9
bus 5.45 13.8 21.7

# input pair, common centroid with a dummy at each end:
# TAIL [dummy] TAIL [M1] DP [M1] TAIL [M2] DN [M2] TAIL [M2] DN [M2] TAIL [M1] DP [M1] TAIL [dummy] TAIL
set x 1.3; set y 7.0; set w 3.0; set l 0.5
strip ndiff ndc $x $y $w $l 10
foreach i {4 5 6 7} { stretch $x $y $w $l $i 6.52 }
r poly [gx $x $l 4] 6.52 [expr {[gx $x $l 7] + $l}] 6.82
foreach i {2 3 8 9} { stretch $x $y $w $l $i 10.66 }
r poly [gx $x $l 2] 10.36 [expr {[gx $x $l 9] + $l}] 10.66
foreach i {0 1 3 5 7 9 10} { col [dx $x $l $i] 6.05 [expr {$y + 1.0}]; via1 [dx $x $l $i] 6.05 }
bus 6.05 1.2 10.8

# dummy gates are tied to TAIL, so each dummy is shorted
foreach i {1 10} {
    stretch $x $y $w $l $i 6.52
    set g [expr {[gx $x $l $i] + $l / 2}]
    pcon $g 6.67
    r m1 [expr {[dx $x $l [expr {$i - 1}]] - 0.08}] 6.54 [expr {[dx $x $l $i] + 0.08}] 6.8
}

# INN from below, INP from above, both at the middle of the pair
pcon 5.1 6.67
via1 5.1 6.67
bus 6.67 0 5.25
pcon 6.0 10.51
col 6.0 10.51 11.15
via1 6.0 11.15
bus 11.15 0 6.15

# DP and DN buses, shared with the diode row above
foreach i {2 8} { col [dx $x $l $i] [expr {$y + 2.0}] 11.85; via1 [dx $x $l $i] 11.85 }
foreach i {4 6} { col [dx $x $l $i] [expr {$y + 2.0}] 12.55; via1 [dx $x $l $i] 12.55 }
bus 11.85 1.2 16.5
bus 12.55 1.2 16.5

# PMOS well, VDDA rail on top with its well ties
r nwell 0.2 13.2 [expr {$width - 0.2}] 21.2
r m1 0 20.0 $width 20.8
r nsd 0.6 20.2 [expr {$width - 0.6}] 20.6
r nsc 0.72 20.32 [expr {$width - 0.72}] 20.48

# mirror diodes MPD1, MPD2, 5 fingers each, interleaved 1 2 2 1 1 2 2 1 1 2:
# DP [1] VDDA [2] DN [2] VDDA [1] DP [1] VDDA [2] DN [2] VDDA [1] DP [1] VDDA [2] DN
set x 2.1; set y 14.2; set w 0.5; set l 1.0
strip pdiff pdc $x $y $w $l 10
foreach i {1 4 5 8 9} { stretch $x $y $w $l $i 13.54 }
r poly [gx $x $l 1] 13.54 [expr {[gx $x $l 9] + $l}] 13.84
foreach i {2 3 6 7 10} { stretch $x $y $w $l $i 15.36 }
r poly [gx $x $l 2] 15.06 [expr {[gx $x $l 10] + $l}] 15.36
foreach i {0 4 8} { col [dx $x $l $i] 11.85 [expr {$y + 0.25}] ; via1 [dx $x $l $i] 11.85 }
foreach i {2 6 10} { col [dx $x $l $i] 12.55 [expr {$y + 0.25}] ; via1 [dx $x $l $i] 12.55 }
pcon 7.9 13.69
pcon 10.7 15.21
col 10.7 [expr {$y + 0.25}] 15.21
foreach i {1 3 5 7 9} { col [dx $x $l $i] [expr {$y + 0.25}] 15.85; via1 [dx $x $l $i] 15.85 }
bus 15.85 0.5 24.65

# mirror outputs MPO1, MPO2, 8 fingers each as drain-sharing pairs 1 2 2 1 1 2 2 1:
# VDDA [1] OUTP [1] VDDA [2] OUTN [2] VDDA [2] OUTN [2] VDDA [1] OUTP [1] VDDA ... mirrored
set x 1.3; set y 17.0; set w 0.5; set l 1.0
strip pdiff pdc $x $y $w $l 16
foreach i {1 2 7 8 9 10 15 16} { stretch $x $y $w $l $i 16.34 }
r poly [gx $x $l 1] 16.34 [expr {[gx $x $l 16] + $l}] 16.64
foreach i {3 4 5 6 11 12 13 14} { stretch $x $y $w $l $i 18.16 }
r poly [gx $x $l 3] 17.86 [expr {[gx $x $l 14] + $l}] 18.16
foreach i {0 2 4 6 8 10 12 14 16} { col [dx $x $l $i] 15.85 [expr {$y + 0.25}]; via1 [dx $x $l $i] 15.85 }
foreach i {1 7 9 15} { col [dx $x $l $i] [expr {$y + 0.25}] 18.75; via1 [dx $x $l $i] 18.75 }
foreach i {3 5 11 13} { col [dx $x $l $i] [expr {$y + 0.25}] 19.45; via1 [dx $x $l $i] 19.45 }
bus 18.75 2.7 $width
bus 19.45 5.5 $width

# VDDA bus to the rail at both ends
foreach xe {0.65 24.5} { via1 $xe 15.85; col $xe 15.85 20.0; r m1 [expr {$xe - 0.15}] 15.7 [expr {$xe + 0.15}] 20.0 }

# DP and DN up to the output row gates on Metal3
pcon 8.5 16.49
via1 8.5 16.49
via2 8.5 16.49
via2 8.5 11.85
r m3 8.35 11.85 8.65 16.49
pcon 9.9 18.01
via1 9.9 18.01
via2 9.9 18.01
via2 9.9 12.55
r m3 9.75 12.55 10.05 18.01

# OUTP and OUTN down to the latch on Metal3
via2 20.5 4.75
via2 20.5 18.75
r m3 20.35 4.75 20.65 18.75
via2 21.3 5.45
via2 21.3 19.45
r m3 21.15 5.45 21.45 19.45

# ports, on metal at the cell edge
proc pin {name layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}
pin VDDA m1 0 20.0 0.8 20.8
pin VSSA m1 0 0 0.8 0.8
pin INP m2 0 11.0 0.4 11.3
pin INN m2 0 6.52 0.4 6.82
pin RST m1 24.6 1.54 $width 1.8
pin OUTP m2 24.6 18.6 $width 18.9
pin OUTN m2 24.6 19.3 $width 19.6
pin IBN m2 0 5.0 0.4 5.3

select top cell
drc on
drc check
drc catchup
puts "Magic DRC count: [drc listall count total]"
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
