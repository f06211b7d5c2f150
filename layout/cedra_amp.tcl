units microns
snap internal
drc off
load cedra_amp
box 0 0 0 0

# HELPERS
proc device {name type x y args} {
    units internal
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    units microns
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name
    return $cell
}

proc fill {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc horizontal {layer x0 x1 y {half 0.16}} {
    fill $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vertical {layer x y0 y1 {half 0.16}} {
    fill $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc mcon {x y} {
    fill mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    fill metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via1 {x y} {
    fill metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    fill metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    fill via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    fill metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    fill metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    fill via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The generator puts the source or drain strip k of a device at this x, for l of 0.5 um and more.
proc strip {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# A device folded into two rows. Outer bars carry d1 on the even strips and inner bars the
# other terminal on the odd strips, and the lower inner bar runs on to reach.
proc folded {l nf y outer inner reach spokes} {
    global d1_x
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip 0 $l $nf $k]
        set offset [expr {$k % 2 == 0 ? $outer : $inner}]
        via1 $x [expr {$y - $offset}]
        via1 $x [expr {$y + $offset}]
    }
    set even [expr {$nf - $nf % 2}]
    set odd [expr {$nf - 1 + $nf % 2}]
    set last [expr {[strip 0 $l $nf $even] + 0.16}]
    horizontal metal2 $d1_x $last [expr {$y - $outer}]
    horizontal metal2 $d1_x $last [expr {$y + $outer}]
    horizontal metal2 [expr {[strip 0 $l $nf 1] - 0.16}] $reach [expr {$y - $inner}]
    horizontal metal2 [expr {[strip 0 $l $nf 1] - 0.16}] [expr {[strip 0 $l $nf $odd] + 0.16}] [expr {$y + $inner}]
    foreach k $spokes {
        vertical metal2 [strip 0 $l $nf $k] [expr {$y - $inner}] [expr {$y + $inner}]
    }
}

proc pin {name layer x0 y0 x1 y1} {
    fill $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# FLOORPLAN
set left -17.3
set right 18.7
set d1_x -16.2
set d4_x 10.71

set m1_y 0
set m2_y -10.375
set mb_y -22.625
set m4_x -2.595
set m4_y -30.065
set m3_x 13.305
set m3_y -29.69
set bleed_x 14.955
set bleed_y -7.415

# DEVICES
device M1 sky130_fd_pr__pfet_01v8_lvt 0 $m1_y w 5 l 1 nf 18 botc 0 viagb 100
device M2 sky130_fd_pr__pfet_01v8_lvt 0 $m2_y w 5 l 0.5 nf 24 m 2 viagt 100
device MB sky130_fd_pr__nfet_01v8_lvt 0 $mb_y w 2 l 2 nf 13 m 2 viagt 100 viagb 100
device M4 sky130_fd_pr__nfet_01v8 $m4_x $m4_y w 1 l 12 nf 2 m 3 topc 0 viagt 100 viagb 100
device M3 sky130_fd_pr__nfet_01v8 $m3_x $m3_y w 5 l 0.5 nf 4 viagb 100

# Each bleed resistor is a two-finger snake, which Magic reads as one 36 um resistor with the
# single pair of heads of a replica unit. A generator length of 20.01 um extracts as 35.99 um.
# Lengths that are odd multiples of 5 nm land off grid and extract 0.2 um long.
units internal
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 20.01 snake 1 nx 2 viagb 100]
units microns
foreach name {XRB1 XRB2} x [list $bleed_x [expr {$bleed_x + 2.31}]] {
    box $x $bleed_y $x $bleed_y
    getcell $cell child 0 0 parent $x $bleed_y
    identify $name
}

# M1 WITH END DUMMIES
# Fingers 0 and 17 are the dummies. Strips 0 and 18 and the odd strips are vdd, the other even strips d1.
for {set k 0} {$k <= 18} {incr k} {
    set x [strip 0 1 18 $k]
    if {$k % 2 == 1 || $k == 0 || $k == 18} {
        fill metal1 [expr {$x - 0.115}] [expr {$m1_y - 3.1}] [expr {$x + 0.115}] [expr {$m1_y - 2.6}]
    } else {
        via1 $x [expr {$m1_y - 0.18}]
    }
}

# dummy gates to vdd
foreach {k side} {0 1 18 -1} {
    set x [strip 0 1 18 $k]
    set edge [expr {$x + $side * 0.3}]
    fill metal1 [expr {min($x - 0.115, $edge)}] [expr {$m1_y + 2.3}] [expr {max($x + 0.115, $edge)}] [expr {$m1_y + 2.755}]
}

# input gate line
horizontal metal1 [expr {[strip 0 1 18 1] + 0.165}] [expr {[strip 0 1 18 17] - 0.165}] [expr {$m1_y + 2.64}] 0.115

# d1 bar
horizontal metal2 $d1_x [expr {[strip 0 1 18 16] + 0.16}] [expr {$m1_y - 0.18}]

# M2 IN TWO ROWS
# Inner bars carry out, and the lower one runs on to M3.
folded 0.5 24 $m2_y 4.6 1.6 [expr {$m3_x + 0.185}] {4 12 20}

# bp gate line
horizontal metal1 [expr {[strip 0 0.5 24 0] + 0.165}] [expr {[strip 0 0.5 24 24] - 0.165}] $m2_y 0.385

# MB IN TWO ROWS
# Inner bars carry sb, and the lower one runs on to the bleed resistors.
folded 2 13 $mb_y 2.1 1.0 [expr {$bleed_x + 0.575}] {2 6 10}

# bleed gate line
horizontal metal1 [expr {[strip 0 2 13 0] + 0.165}] [expr {[strip 0 2 13 13] - 0.165}] $mb_y 0.385

# D1
vertical metal2 $d1_x [expr {$mb_y - 2.26}] [expr {$m1_y - 0.02}]

# M4 IN THREE ROWS
# Edge strips are vss and the middle strip is d4. Each row's gate contact lies below the row.
set rows {-1.625 0.155 1.935}
set gates {-2.4 -0.62 1.16}
set link [expr {$m4_y + 3.51}]
foreach y $rows {
    foreach k {0 1 2} {
        via1 [strip $m4_x 12 2 $k] [expr {$m4_y + $y}]
    }
}

# bn gate lines
foreach y $gates {
    horizontal metal1 [expr {$m4_x - 0.2}] [expr {$m4_x + 0.2}] [expr {$m4_y + $y}] 0.115
    via1 [expr {$m4_x - 6}] [expr {$m4_y + $y}]
}
vertical metal2 [expr {$m4_x - 6}] [expr {$m4_y - 2.4}] [expr {$m4_y + 1.16}]

# vss strips to the ring
foreach k {0 2} {
    set x [strip $m4_x 12 2 $k]
    vertical metal2 $x [expr {$m4_y - 3.04}] [expr {$m4_y + 2.065}]
    via1 $x [expr {$m4_y - 2.91}]
}

# d4 over the row to M3
vertical metal2 $m4_x [expr {$m4_y - 1.785}] [expr {$link + 0.16}]
horizontal metal2 $m4_x [expr {$d4_x + 0.16}] $link
vertical metal2 $d4_x [expr {$m3_y - 1.36}] [expr {$link + 0.16}]

# M3
# Strips 0, 2 and 4 are d4, strips 1 and 3 are out.
for {set k 0} {$k <= 4} {incr k} {
    set x [strip $m3_x 0.5 4 $k]
    if {$k % 2 == 0} {
        via1 $x [expr {$m3_y - 1.2}]
    } else {
        via1 $x [expr {$m3_y + 1.2}]
    }
}
horizontal metal2 [expr {$d4_x - 0.16}] [expr {[strip $m3_x 0.5 4 4] + 0.16}] [expr {$m3_y - 1.2}]
horizontal metal2 [expr {[strip $m3_x 0.5 4 1] - 0.16}] $right [expr {$m3_y + 1.2}]

# bc gate line
horizontal metal1 [expr {[strip $m3_x 0.5 4 0] + 0.165}] $right [expr {$m3_y + 2.775}] 0.115

# OUT
via2 $m3_x [expr {$m2_y - 1.6}]
via2 $m3_x [expr {$m3_y + 1.2}]
vertical metal3 $m3_x [expr {$m3_y + 1.2}] [expr {$m2_y - 1.6}] 0.2

# BLEED RESISTORS
# Both terminals of a snake are on li at its lower end. The outer two are vss, the inner two sb.
set terminal [expr {$bleed_y - 9.0}]
foreach x [list [expr {$bleed_x - 0.415}] [expr {$bleed_x + 2.725}]] {
    mcon $x $terminal
    vertical metal1 $x [expr {$bleed_y - 10.6}] [expr {$terminal + 0.2}] 0.145
}
foreach x [list [expr {$bleed_x + 0.415}] [expr {$bleed_x + 1.895}]] {
    mcon $x $terminal
    via1 $x $terminal
}

# sb from MB
horizontal metal2 [expr {$bleed_x + 0.255}] [expr {$bleed_x + 2.055}] $terminal
vertical metal2 [expr {$bleed_x + 0.415}] [expr {$mb_y - 1.16}] [expr {$terminal + 0.16}]

# SUPPLY STRAPS
foreach x {-8 0 8} {
    fill metal1 [expr {$x - 0.3}] [expr {$m2_y + 6.3}] [expr {$x + 0.3}] [expr {$m1_y - 3.1}]
}
fill nwell -10.315 [expr {$m2_y + 6.4}] 10.315 [expr {$m1_y - 3.2}]
foreach x {-12 -5 4} {
    fill metal1 [expr {$x - 0.3}] [expr {$m4_y + 2.8}] [expr {$x + 0.3}] [expr {$mb_y - 3.2}]
}
fill metal1 10.1 [expr {$m4_y - 3.025}] 11.3 [expr {$m4_y - 2.795}]
horizontal metal1 [expr {$bleed_x + 0.9}] [expr {$bleed_x + 1.41}] [expr {$bleed_y - 10.57}] 0.115
fill metal1 [expr {$bleed_x - 1.0}] [expr {$mb_y + 3.2}] [expr {$bleed_x - 0.4}] [expr {$bleed_y - 10.5}]

# INNER NET LABELS
# The operating-point bench reads these nets after extraction.
foreach {name x y} [list d1 $d1_x [expr {$m2_y - 7}] d4 $d4_x [expr {$m3_y + 2}] sb [expr {$bleed_x + 1.2}] $terminal] {
    box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c metal2
}

# PORTS
pin in metal1 -0.15 [expr {$m1_y + 2.525}] 0.15 [expr {$m1_y + 3.75}]
pin out metal2 [expr {$right - 0.3}] [expr {$m3_y + 1.04}] $right [expr {$m3_y + 1.36}]
pin bp metal1 $left [expr {$m2_y - 0.115}] [expr {[strip 0 0.5 24 0] + 0.2}] [expr {$m2_y + 0.115}]
pin bc metal1 [expr {$right - 0.3}] [expr {$m3_y + 2.66}] $right [expr {$m3_y + 2.89}]
pin bn metal1 $left [expr {$m4_y - 2.515}] [expr {$m4_x - 12.05}] [expr {$m4_y - 2.285}]
pin bleed metal1 $left [expr {$mb_y - 0.115}] [expr {[strip 0 2 13 0] + 0.2}] [expr {$mb_y + 0.115}]
pin vdd metal1 $left [expr {$m1_y - 3.27}] -12.0 [expr {$m1_y - 3.04}]
pin vss metal1 [expr {$m4_x - 10}] [expr {$m4_y - 3.025}] [expr {$m4_x + 10}] [expr {$m4_y - 2.795}]

# WRITE
gds write build/layout/cedra_amp.gds
quit -noprompt
