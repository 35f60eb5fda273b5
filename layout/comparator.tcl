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

proc stack {x y} {
    via1 $x $y
    via2 $x $y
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

# horizontal Metal2 bus and vertical Metal3 riser, 0.3 um wide
proc bus {y x0 x1} {
    r m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

proc riser {x y0 y1} {
    r m3 [expr {$x - 0.15}] [expr {min($y0, $y1)}] [expr {$x + 0.15}] [expr {max($y0, $y1)}]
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

# Gate bar 0.36 um off the strip, so that fingers of the other device stop
# 0.18 um short of it. Fingers in the list reach it, x0 and x1 give its ends.
proc bar {x0 y0 w l side fingers xa xb} {
    if {$side eq "below"} {
        set yb [expr {$y0 - 0.66}]
        foreach i $fingers { stretch $x0 $y0 $w $l $i $yb }
    } else {
        set yb [expr {$y0 + $w + 0.36}]
        foreach i $fingers { stretch $x0 $y0 $w $l $i [expr {$yb + 0.3}] }
    }
    r poly $xa $yb $xb [expr {$yb + 0.3}]
    return [expr {$yb + 0.15}]
}

# dummy finger i shorted to the diffusions on both sides of it
proc dummy {x0 y0 w l i side} {
    if {$side eq "below"} {
        set y [expr {$y0 - 0.51}]
        set ys [expr {$y0 + 0.1}]
        stretch $x0 $y0 $w $l $i [expr {$y - 0.15}]
    } else {
        set y [expr {$y0 + $w + 0.51}]
        set ys [expr {$y0 + $w - 0.1}]
        stretch $x0 $y0 $w $l $i [expr {$y + 0.15}]
    }
    pcon [expr {[gx $x0 $l $i] + $l / 2}] $y
    set left [dx $x0 $l [expr {$i - 1}]]
    set right [dx $x0 $l $i]
    col $left $ys $y
    col $right $ys $y
    r m1 [expr {$left - 0.08}] [expr {$y - 0.13}] [expr {$right + 0.08}] [expr {$y + 0.13}]
}

# cell outline
set width 20.0
set height 24.3
set xc 10.0
set xdp 0.85
set xdn 19.15

# VSSA rails with substrate ties, bottom and top, joined along the left edge
foreach y0 [list 0 [expr {$height - 0.5}]] {
    r m1 0 $y0 $width [expr {$y0 + 0.5}]
    r psd 0.6 [expr {$y0 + 0.1}] [expr {$width - 0.3}] [expr {$y0 + 0.4}]
    r psc 0.72 [expr {$y0 + 0.17}] [expr {$width - 0.42}] [expr {$y0 + 0.33}]
}
r m1 0 0 0.4 $height

# reset MR1 under OUTP and MR2 under OUTN: VSSA [MR1] OUTP ... OUTN [MR2] VSSA
set xp [expr {$xc - 0.9}]
set xn [expr {$xc + 0.9}]
set y 1.2; set w 0.5; set l 0.13
set x1 [expr {$xp - 0.73}]
set x2 [expr {$xn - 0.2}]
strip ndiff ndc $x1 $y $w $l 1
strip ndiff ndc $x2 $y $w $l 1
stretch $x1 $y $w $l 1 1.02
stretch $x2 $y $w $l 1 1.02
r poly [gx $x1 $l 1] 0.72 [expr {[gx $x2 $l 1] + $l}] 1.02
col [dx $x1 $l 0] 0.25 [expr {$y + 0.1}]
col [dx $x2 $l 1] 0.25 [expr {$y + 0.1}]

# RST reaches both gates from two contacts, one under each output, and
# leaves down the middle, so that it crosses OUTP and OUTN alike
foreach xr [list [expr {$xc - 0.7}] [expr {$xc + 0.7}]] {
    pcon $xr 0.87
    via1 $xr 0.87
}
bus 0.87 [expr {$xc - 1.2}] [expr {$xc + 1.2}]
r m2 [expr {$xc - 0.15}] 0 [expr {$xc + 0.15}] 0.87

# latch ML1, ML2 with a dummy at each end:
# VSSA [dummy] VSSA [ML1] OUTP [ML1] VSSA [ML2] OUTN [ML2] VSSA [dummy] VSSA
# ML2's gates meet below and take OUTP there, ML1's meet above and take OUTN
set x [expr {$xc - 2.9}]; set y 3.05; set w 1.0; set l 0.5
strip ndiff ndc $x $y $w $l 6
set ybelow [bar $x $y $w $l below {4 5} [expr {$xp - 0.15}] [expr {[gx $x $l 5] + $l}]]
set yabove [bar $x $y $w $l above {2 3} [gx $x $l 2] [expr {$xn + 0.15}]]
pcon $xp $ybelow
pcon $xn $yabove
dummy $x $y $w $l 1 below
dummy $x $y $w $l 6 below
foreach i {0 1 3 5 6} { col [dx $x $l $i] 0.25 [expr {$y + 0.1}] }

# OUTP and OUTN straps from the reset drains through the latch drains, and
# the middle VSSA strap up between them as the foot of the riser shield
set ystack 4.9
foreach xo [list $xp $xn] {
    col $xo 1.3 $ystack
    stack $xo $ystack
}
r m1 [expr {$xn - 0.15}] [expr {$yabove - 0.13}] [expr {$xn + 0.15}] $ystack
r m2 [expr {$xn - 0.2}] $ystack [expr {$xn + 0.2}] 5.5
col $xc [expr {$y + 0.9}] $ystack
stack $xc $ystack

# PMOS well with two VDDA rails and their well ties; the upper rail is
# narrower to keep it off the upper OUTP bus
r nwell 0.8 5.0 19.4 14.0
foreach {y0 y1} {7.75 8.55 11.5 12.1} {
    r m1 0.6 $y0 $width $y1
    r nsd 1.2 [expr {$y0 + 0.1}] 19.1 [expr {$y1 - 0.1}]
    r nsc 1.32 [expr {$y0 + 0.22}] 18.98 [expr {$y1 - 0.22}]
}
r m1 19.6 7.75 $width 12.1

# mirror outputs MPO1, MPO2 in two rows, 8 fingers each, drain-sharing pairs
# 1 2 2 1 in the lower row and 2 1 1 2 in the upper one, a dummy at each end.
# Each row takes OUTN below and OUTP above, 1.5 um apart across the strip.
set x [expr {$xc - 7.2}]; set w 0.5; set l 1.0
foreach {y dpfingers dnfingers outp outn} {
    6.15 {2 3 8 9} {4 5 6 7} {2 8} {4 6}
    9.75 {4 5 6 7} {2 3 8 9} {4 6} {2 8}
} {
    strip pdiff pdc $x $y $w $l 10
    set ydp [bar $x $y $w $l below $dpfingers $xdp [expr {[gx $x $l [lindex $dpfingers end]] + $l}]]
    set ydn [bar $x $y $w $l above $dnfingers [gx $x $l [lindex $dnfingers 0]] $xdn]
    pcon $xdp $ydp
    pcon $xdn $ydn
    dummy $x $y $w $l 1 above
    dummy $x $y $w $l 10 below
    foreach i $outp { col [dx $x $l $i] [expr {$y + 0.25}] [expr {$y + 1.15}]; via1 [dx $x $l $i] [expr {$y + 1.15}] }
    foreach i $outn { col [dx $x $l $i] [expr {$y + 0.25}] [expr {$y - 0.65}]; via1 [dx $x $l $i] [expr {$y - 0.65}] }
    lappend dpbars $ydp
    lappend dnbars $ydn
}

# sources up to the middle rail from the lower row, down to it from the upper
foreach i {0 1 3 5 7 9 10} {
    col [dx $x $l $i] 6.4 7.9
    col [dx $x $l $i] 8.4 10.0
}

# output buses: OUTN under the lower row and over the middle rail, OUTP over
# each row. The lower OUTN bus reaches one pitch past its drains at each end,
# which balances the upper rail and diode bar beside the upper OUTP bus and
# takes the offset of the extracted cell at typ from +0.38 mV to 0.
bus 5.5 [expr {[dx $x $l 4] - 1.4}] [expr {[dx $x $l 6] + 1.4}]
bus 7.3 [dx $x $l 2] [dx $x $l 8]
bus 9.1 [dx $x $l 2] [dx $x $l 8]
bus 10.9 [dx $x $l 4] [dx $x $l 6]

# OUTP and OUTN rise side by side over the same crossings, each taking its
# own two buses, with a VSSA riser between them. They carry on down to the
# pins. Equal lengths keep the two latch nodes equal, since a 3 % difference
# acts like 1 mV of input.
riser $xp 0 11.05
riser $xn 0 11.05
riser $xc 1.3 11.05
via2 $xp 7.3
via2 $xp 10.9
via2 $xn 5.5
via2 $xn 9.1

# VSSA shield over the middle rail, between the long OUTP and OUTN buses
bus 8.2 0.2 19.4
via1 0.2 8.2

# mirror diodes MPD1, MPD2, 5 fingers each, with a dummy at each end shorted to its drain:
# DP [d] DP [1] VDDA [2] DN [2] VDDA [1] DP [1] VDDA [2] DN [2] VDDA [1] DP [1] VDDA [2] DN [d] DN
set x [expr {$xc - 8.6}]; set y 13.0; set w 0.5; set l 1.0
strip pdiff pdc $x $y $w $l 12
lappend dpbars [bar $x $y $w $l below {1 2 5 6 9 10} $xdp [expr {[gx $x $l 10] + $l}]]
lappend dnbars [bar $x $y $w $l above {3 4 7 8 11 12} [gx $x $l 3] $xdn]
pcon $xdp [lindex $dpbars end]
pcon $xdn [lindex $dnbars end]
foreach i {2 4 6 8 10} { col [dx $x $l $i] 11.9 [expr {$y + 0.25}] }
foreach i {0 1 5 9} { col [dx $x $l $i] [expr {$y + 0.25}] 14.55; via1 [dx $x $l $i] 14.55 }
foreach i {3 7 11 12} { col [dx $x $l $i] [expr {$y + 0.25}] 15.25; via1 [dx $x $l $i] 15.25 }

# DP and DN buses between the diodes and the input pair
bus 14.55 $xdp [dx $x $l 9]
bus 15.25 3.3 $xdn

# DP down the left edge and DN down the right edge to every gate bar
foreach ybar $dpbars { stack $xdp $ybar }
foreach ybar $dnbars { stack $xdn $ybar }
via2 $xdp 14.55
via2 $xdn 15.25
riser $xdp [lindex $dpbars 0] 14.55
riser $xdn [lindex $dnbars 0] 15.25

# input pair, common centroid in two rows, a dummy at each end of each row:
# TAIL [dummy] TAIL [M1] DP [M1] TAIL [M2] DN [M2] TAIL [dummy] TAIL, lower row
# TAIL [dummy] TAIL [M2] DN [M2] TAIL [M1] DP [M1] TAIL [dummy] TAIL, upper row
# INN is one bar between the rows; the INP bars meet in poly on the right.
set x 1.5; set w 3.0; set l 0.5
set y1 15.6; set y2 19.62
strip ndiff ndc $x $y1 $w $l 6
strip ndiff ndc $x $y2 $w $l 6
set xinp 7.75
set yinp1 [bar $x $y1 $w $l below {2 3} [gx $x $l 2] [expr {$xinp + 0.15}]]
set yinn [bar $x $y1 $w $l above {4 5} 0.95 [expr {[gx $x $l 5] + $l}]]
foreach i {2 3} { stretch $x $y2 $w $l $i [expr {$y2 - 0.36}] }
set yinp2 [bar $x $y2 $w $l above {4 5} [gx $x $l 4] [expr {$xinp + 0.15}]]
r poly [expr {$xinp - 0.15}] [expr {$yinp1 - 0.15}] [expr {$xinp + 0.15}] [expr {$yinp2 + 0.15}]
pcon 1.1 $yinn
via1 1.1 $yinn
bus $yinn 0 1.1
pcon $xinp $yinp2
via1 $xinp $yinp2
bus $yinp2 0 $xinp

# dummies: the outer ones to their own straps, the right-hand pair to one
# contact in the TAIL bar
dummy $x $y1 $w $l 1 below
dummy $x $y2 $w $l 1 above
stretch $x $y1 $w $l 6 [expr {$yinn + 0.15}]
stretch $x $y2 $w $l 6 [expr {$yinn - 0.15}]
pcon [expr {[gx $x $l 6] + $l / 2}] $yinn

# TAIL bar between the rows, out to the tail mirror
foreach i {0 1 3 5 6} {
    col [dx $x $l $i] [expr {$y1 + $w - 0.1}] $yinn
    col [dx $x $l $i] [expr {$y2 + 0.1}] $yinn
}
r m1 [expr {[dx $x $l 0] - 0.08}] [expr {$yinn - 0.15}] 14.08 [expr {$yinn + 0.15}]

# drains: the lower row straight down, the upper row on Metal3 over it
col [dx $x $l 2] [expr {$y1 + 0.1}] 14.55
via1 [dx $x $l 2] 14.55
col [dx $x $l 4] [expr {$y1 + 0.1}] 15.25
via1 [dx $x $l 4] 15.25
stack [dx $x $l 2] [expr {$y2 + 0.4}]
stack [dx $x $l 4] [expr {$y2 + 0.4}]
riser [dx $x $l 2] 15.25 [expr {$y2 + 0.4}]
riser [dx $x $l 4] 14.55 [expr {$y2 + 0.4}]
via2 [dx $x $l 2] 15.25
via2 [dx $x $l 4] 14.55

# tail mirror MB, MT: IBN [MB] VSSA [MT] TAIL [MT] VSSA [MB] IBN, one gate bar at IBN
set x 9.0; set y 20.6; set w 2.0; set l 2.0
strip ndiff ndc $x $y $w $l 4
foreach i {1 2 3 4} { stretch $x $y $w $l $i [expr {$y - 0.18}] }
r poly [expr {[dx $x $l 0] - 0.15}] [expr {$y - 0.48}] [expr {[gx $x $l 4] + $l}] [expr {$y - 0.18}]
pcon [dx $x $l 0] [expr {$y - 0.33}]
foreach i {1 3} { col [dx $x $l $i] [expr {$y + $w - 0.1}] [expr {$height - 0.4}] }
foreach i {0 4} { col [dx $x $l $i] [expr {$y + 0.1}] 19.8; via1 [dx $x $l $i] 19.8 }
col [dx $x $l 2] [expr {$y + 0.1}] $yinn
bus 19.8 [dx $x $l 0] $width

# ports, on metal at the cell edge; OUTP, OUTN and RST leave at the bottom
proc pin {name layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}
pin VDDA m1 19.6 7.75 $width 8.55
pin VSSA m1 0 0 0.8 0.5
pin INP m2 0 [expr {$yinp2 - 0.15}] 0.4 [expr {$yinp2 + 0.15}]
pin INN m2 0 [expr {$yinn - 0.15}] 0.4 [expr {$yinn + 0.15}]
pin RST m2 [expr {$xc - 0.15}] 0 [expr {$xc + 0.15}] 0.3
pin OUTP m3 [expr {$xp - 0.15}] 0 [expr {$xp + 0.15}] 0.3
pin OUTN m3 [expr {$xn - 0.15}] 0 [expr {$xn + 0.15}] 0.3
pin IBN m2 19.6 19.65 $width 19.95

select top cell
drc on
drc check
drc catchup
puts "Magic DRC count: [drc listall count total]"
file mkdir build/layout
gds write build/layout/comparator.gds
lef write build/layout/comparator.lef
quit -noprompt
