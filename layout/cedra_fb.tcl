units microns
snap internal
drc off
load cedra_fb
box 0 0 0 0

proc generate {type args} {
    units internal
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    units microns
    return $cell
}

proc place {cell name x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name
}

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Via1, via2 and via3 at (x, y) with their metal pads.
proc via {layer x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $layer]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $layer]
    rect $lower [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# From metal1 at (x, y) down to metal4 at (x, y - 1).
proc stack {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.75}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 $x [expr {$y - 0.5}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 1.25}] [expr {$x + 0.25}] [expr {$y - 0.25}]
    via via3 $x [expr {$y - 1}]
}

# DEVICES
set unit [generate sky130_fd_pr__nfet_01v8_lvt w 0.42 l 2 nf 1 guard 1 topc 1 botc 0]
set unit_bare [generate sky130_fd_pr__nfet_01v8_lvt w 0.42 l 2 nf 1 guard 1 topc 1 botc 0 viagate 0]
set source [generate sky130_fd_pr__pfet_01v8 w 2 l 4 nf 1 guard 1 topc 1 botc 0]
# Cf's units are 6.83 um rather than 7.02 um, since extraction adds 10.4 fF beside them.
set capacitor [generate sky130_fd_pr__cap_mim_m3_1 w 6.83 l 6.83 nx 4 ny 3 tconnect 0 bconnect 0]

# PIN OFFSETS OF THE UNIT
# The generator puts the pins of a 0.42/2 um unit at these offsets, so they change with its size.
lassign [cellname list property $unit FIXED_BBOX] x0 y0 x1 y1
set pitch [expr {$x1 - $x0}]
set ring [expr {$pitch / 2}]
set ring_y $y1
set pin_inner 1.03
set pin_outer 1.26
set diff_low -0.365
set diff_high 0.055
set gate_low 0.215
set gate_high 0.445

# FEEDBACK ROW
set order {Mdummy1 Mr1 Mr2 Mr3 Mr4 Mz1 Mz2 Mz3 Mf Mz4 Mz5 Mz6 Mr5 Mr6 Mr7 Mr8 Mdummy2}
set middle [expr {([llength $order] - 1) / 2}]
set rail_low -1.66
set rail_high -1.34
set stack_y -4.0

set i 0
foreach name $order {
    set x [expr {($i - $middle) * $pitch}]
    set centre($name) $x
    if {$name eq "Mf"} {
        place $unit_bare $name $x 0
    } else {
        place $unit $name $x 0
    }

    # Source to the left ring
    set ring_x [expr {$x - $ring}]
    rect metal1 [expr {$ring_x - 0.115}] $diff_low [expr {$x - $pin_inner}] $diff_high
    rect mcon [expr {$ring_x - 0.085}] -0.24 [expr {$ring_x + 0.085}] -0.07

    set drain_x0 [expr {$x + $pin_inner}]
    set drain_x1 [expr {$x + $pin_outer}]
    switch -glob $name {
        Mdummy* {
            # Drain and gate to the right ring
            set ring_x [expr {$x + $ring}]
            rect metal1 $drain_x0 $diff_low [expr {$ring_x + 0.115}] $gate_high
            rect metal1 [expr {$x + 0.9}] $gate_low [expr {$ring_x + 0.115}] $gate_high
            rect mcon [expr {$ring_x - 0.085}] -0.24 [expr {$ring_x + 0.085}] -0.07
        }
        Mr* {
            rect metal1 $drain_x0 $diff_high $drain_x1 $gate_low
        }
        Mz* {
            rect metal1 $drain_x0 $rail_low $drain_x1 $diff_low
            via via1 [expr {$x + 1.145}] [expr {($rail_low + $rail_high) / 2}]
        }
        Mf {
            rect metal1 $drain_x0 $stack_y $drain_x1 $diff_low
        }
    }
    incr i
}

# GATE LINE
set first [expr {$centre(Mr1) - 0.98}]
set last [expr {$centre(Mr8) + $pin_outer}]
rect metal1 $first $gate_low $last $gate_high

# MF GATE CONTACT
# This one mcon is Mf's only path to the gate line. The planted LVS fault leaves it out.
rect mcon [expr {$centre(Mf) - 0.085}] 0.245 [expr {$centre(Mf) + 0.085}] 0.415

# X RAIL
rect metal2 [expr {$centre(Mz1) + 0.895}] $rail_low [expr {$centre(Mz6) + 1.395}] $rail_high

# DEEP N-WELL
set well_x [expr {$centre(Mdummy2) + $ring + 1.6}]
set well_y [expr {$ring_y + 1.6}]
box [expr {-$well_x}] [expr {-$well_y}] $well_x $well_y
units internal
sky130::deep_nwell_draw
units microns
set tap_y [expr {-$well_y - 0.03}]

# FEEDBACK SOURCE
# nwell.7 keeps its n-well 4.5 um from the deep n-well, and the well reaches 0.265 um beyond the ring.
lassign [cellname list property $source FIXED_BBOX] x0 y0 x1 y1
set source_x [expr {$well_x - $x1 - 0.5}]
set source_y [expr {-$well_y - 4.5 - $y1 - 0.265 - 0.5}]
place $source Mp $source_x $source_y
set left_ring [expr {$source_x + $x0}]
rect metal1 [expr {$left_ring - 0.115}] [expr {$source_y - 1.12}] [expr {$source_x - 2.03}] [expr {$source_y - 0.1}]
rect mcon [expr {$left_ring - 0.085}] [expr {$source_y - 0.8}] [expr {$left_ring + 0.085}] [expr {$source_y - 0.4}]
rect metal1 [expr {$source_x - 0.2}] [expr {$source_y + 1.025}] [expr {$source_x + 0.2}] [expr {$source_y + 2.8}]

# SUPPLY
rect mcon [expr {$left_ring - 0.085}] [expr {$tap_y - 0.085}] [expr {$left_ring + 0.085}] [expr {$tap_y + 0.085}]
rect metal1 [expr {$left_ring - 0.115}] [expr {$source_y - 0.86}] [expr {$left_ring + 0.115}] [expr {$tap_y + 0.15}]

# GATE LINE TO MP
set line_x [expr {$centre(Mr8) + 1.145}]
set drain_x [expr {$source_x + 2.145}]
set drain_y [expr {$source_y + 0.33}]
via via1 $line_x 0.33
rect metal2 [expr {$line_x - 0.25}] [expr {$drain_y - 0.25}] [expr {$line_x + 0.25}] 0.58
rect metal2 [expr {$line_x - 0.25}] [expr {$drain_y - 0.25}] $drain_x [expr {$drain_y + 0.25}]
rect metal1 [expr {$drain_x - 0.16}] [expr {$drain_y - 0.23}] [expr {$drain_x + 0.16}] [expr {$drain_y + 0.23}]
via via1 $drain_x $drain_y

# FEEDBACK CAPACITOR ARRAY
# Dummy units ring the two Cf units and are tied to vss. The kit's array is wired by hand,
# since its own wiring joins whole columns.
set array_y -19.2
place $capacitor Carray 0 $array_y
select cell Carray
lassign [select bbox] ax0 ay0 ax1 ay1
select clear
set unit_w [expr {(($ax1 - $ax0) - 3 * 1.2) / 4}]
set unit_h [expr {(($ay1 - $ay0) - 2 * 1.2) / 3}]
set step_x [expr {$unit_w + 1.2}]
set step_y [expr {$unit_h + 1.2}]
set plate 0.395
set strip_x0 [expr {$unit_w - 0.5}]
set strip_x1 [expr {$unit_w - 0.02}]

proc corner {column row} {
    global ax0 ay0 step_x step_y
    return [list [expr {$ax0 + $column * $step_x}] [expr {$ay0 + $row * $step_y}]]
}

# Dummy plates shorted
foreach {column row} {0 0 1 0 2 0 3 0 0 1 3 1 0 2 1 2 2 2 3 2} {
    lassign [corner $column $row] x y
    rect metal4 [expr {$x + $plate}] [expr {$y + $plate}] [expr {$x + $strip_x1}] [expr {$y + $unit_h - $plate}]
}

# Dummy ring on metal3
foreach row {0 2} {
    foreach column {0 1 2} {
        lassign [corner $column $row] x y
        rect metal3 [expr {$x + $unit_w}] [expr {$y + 1}] [expr {$x + $step_x}] [expr {$y + $unit_h - 1}]
    }
}
foreach column {0 3} {
    foreach row {0 1} {
        lassign [corner $column $row] x y
        rect metal3 [expr {$x + 1}] [expr {$y + $unit_h}] [expr {$x + $unit_w - 1}] [expr {$y + $step_y}]
    }
}

# Cf bottom plates
lassign [corner 1 1] cf1_x cf_y
lassign [corner 2 1] cf2_x cf_y
rect metal3 [expr {$cf1_x + $unit_w}] [expr {$cf_y + 1}] $cf2_x [expr {$cf_y + $unit_h - 1}]

# Cf top plates
set channel_low [expr {$cf_y + $unit_h + 0.4}]
set channel_high [expr {$channel_low + 0.4}]
set in_x [expr {$cf1_x + $strip_x1 + 0.62}]
rect metal4 [expr {$cf1_x + 3.3}] [expr {$cf_y + $unit_h - $plate}] [expr {$cf1_x + 3.7}] $channel_high
rect metal4 [expr {$cf2_x + 3.3}] [expr {$cf_y + $unit_h - $plate}] [expr {$cf2_x + 3.7}] $channel_high
rect metal4 [expr {$cf1_x + 3.3}] $channel_low [expr {$cf2_x + 3.7}] $channel_high
rect metal4 $in_x $channel_low [expr {$in_x + 0.4}] [expr {$stack_y - 0.8}]

# Cf bottom plates to out
set out_x [expr {$cf2_x + $strip_x1 + 0.61}]
set middle_y [expr {$cf_y + $unit_h / 2}]
rect metal4 [expr {$cf2_x + $strip_x1}] [expr {$middle_y - 0.2}] [expr {$out_x + 0.4}] [expr {$middle_y + 0.2}]
rect metal4 $out_x [expr {$middle_y - 0.2}] [expr {$out_x + 0.4}] [expr {$stack_y - 0.8}]

# IN TO MF
set mf_drain [expr {$centre(Mf) + 1.145}]
stack $mf_drain $stack_y
rect metal4 $in_x [expr {$stack_y - 1.2}] [expr {$mf_drain + 0.25}] [expr {$stack_y - 0.8}]

# OUT TO THE P-WELL
set out_ring [expr {$centre(Mr5) - $ring}]
rect metal1 [expr {$out_ring - 0.115}] $stack_y [expr {$out_ring + 0.115}] $diff_low
stack $out_ring $stack_y
rect metal4 $out_x [expr {$stack_y - 1.2}] [expr {$out_ring + 0.25}] [expr {$stack_y - 0.8}]

# SUBSTRATE TAP
lassign [corner 3 0] x y
set vss_x [expr {$ax1 + 3}]
set vss_y [expr {$y + 2}]
rect metal3 $ax1 [expr {$vss_y - 1}] [expr {$vss_x + 0.25}] [expr {$vss_y + 0.25}]
via via2 $vss_x $vss_y
rect metal2 [expr {$vss_x - 0.25}] [expr {$vss_y - 0.25}] [expr {$vss_x + 0.25}] [expr {$vss_y + 0.75}]
via via1 $vss_x [expr {$vss_y + 0.5}]
rect metal1 [expr {$vss_x - 0.25}] [expr {$vss_y + 0.25}] [expr {$vss_x + 0.25}] [expr {$vss_y + 2.5}]
rect psd [expr {$vss_x - 0.5}] [expr {$vss_y + 1.3}] [expr {$vss_x + 0.5}] [expr {$vss_y + 2.7}]
rect psc [expr {$vss_x - 0.2}] [expr {$vss_y + 1.6}] [expr {$vss_x + 0.2}] [expr {$vss_y + 2.4}]
rect li [expr {$vss_x - 0.25}] [expr {$vss_y + 1.5}] [expr {$vss_x + 0.25}] [expr {$vss_y + 2.5}]
rect mcon [expr {$vss_x - 0.085}] [expr {$vss_y + 1.7}] [expr {$vss_x + 0.085}] [expr {$vss_y + 2.3}]

# INNER NET LABEL
# The operating-point bench reads the gate line after extraction.
box [expr {$first + 0.1}] $gate_low [expr {$first + 0.3}] $gate_high
label line c metal1

# PORTS
pin in metal1 [expr {$mf_drain - 0.115}] -3.6 [expr {$mf_drain + 0.115}] -3.2
pin out metal1 [expr {$out_ring - 0.115}] -3.6 [expr {$out_ring + 0.115}] -3.2
pin x metal2 [expr {$centre(Mz1) + 0.895}] $rail_low [expr {$centre(Mz1) + 1.395}] $rail_high
pin ifb metal1 [expr {$source_x - 0.2}] [expr {$source_y + 2.4}] [expr {$source_x + 0.2}] [expr {$source_y + 2.8}]
pin vdd metal1 [expr {$left_ring - 0.115}] -5 [expr {$left_ring + 0.115}] -4.6
pin vss metal1 [expr {$vss_x - 0.25}] [expr {$vss_y + 1.8}] [expr {$vss_x + 0.25}] [expr {$vss_y + 2.2}]

gds write build/layout/cedra_fb.gds
quit -noprompt
