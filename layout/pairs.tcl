# Unit-pair array of the amplifier's first stage (spice/pairs.spice), for make layout

drc off
set output build/layout/pairs.gds

# Array grid, um
set pitch_x 12.0
set pitch_y 14.0
set tail_dy -7.0
set columns 8
set rows 4

# Unit placement: unit, row (from the bottom), column. Units 2i and 2i+1 sit mirrored
# through the array centre and the pairs go outward, so every even prefix of the
# thermometer code has its centroid at the centre.
set placement {
     0 2 4    1 1 3    2 2 3    3 1 4
     4 1 5    5 2 2    6 1 2    7 2 5
     8 0 4    9 3 3   10 0 3   11 3 4
    12 3 5   13 0 2   14 3 2   15 0 5
    16 2 6   17 1 1   18 2 1   19 1 6
    20 0 6   21 3 1   22 0 1   23 3 6
    24 1 7   25 2 0   26 1 0   27 2 7
    28 3 7   29 0 0   30 3 0   31 0 7
}

# Drawing helpers
proc um {value} {
    return [format %.3f $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    paint $layer
}

# One cut between metal N and N+1, with 0.05 um of both metals around it
proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell x y} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    getcell $cell child 0 0
}

proc pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Device cells, each drawn at its own origin
proc device {name kind parameters} {
    load $name
    box values 0 0 0 0
    set defaults [sg13g2::sg13_lv_${kind}_defaults]
    sg13g2::sg13_lv_${kind}_draw [dict merge $defaults {doports 0 m 1} $parameters]
}

# Pair: finger 0 is xmp (drain x on the left), finger 1 xmn (drain mir on the right),
# shared source in the middle, n-well guard ring. Gate contacts on top only, so that
# the source can leave downwards on metal2. The generator puts the ring too close to a
# gate end without contact for pSD.i (0.3 um), so the ring is moved out by 0.18 um.
device pairs_pfet pmos {w 4 l 2 nf 2 guard 1 conn_gates 0 topc 1 botc 0 set_y_to_guard 0.40}

# Tail: drain left, source right, gate contact below, n-well ring to vdd
device pairs_tail pmos {w 1.6 l 9 nf 1 guard 1 topc 0 botc 1 set_y_to_guard 0.40}

# Mirror load: fingers xmm0 xmm1 xmm1 xmm0 twice (ABBAABBA) on the diffusions
# mir vss x vss mir vss x vss mir, gates joined on metal1
set mirror_finger 6.0
device pairs_nfet nmos [list w $mirror_finger l 1.5 nf 8 guard 0 conn_gates 1 topc 1 botc 0 viagate 0]
device pairs_ndummy nmos [list w $mirror_finger l 1.5 nf 1 guard 0 topc 1 botc 0 viagate 0]

# Unit: pair over its tail, source to tail drain, tail ring to vdd.
# The pair's own well tie is drawn in the top cell.
load pairs_unit
place pairs_pfet 0 0
place pairs_tail 0 $tail_dy
rect metal2 -0.15 -4.35 0.15 -2.0
rect metal2 -4.84 -4.35 0.15 -4.05
rect metal2 -4.84 [expr {$tail_dy + 0.85}] -4.54 -4.05
rect metal2 4.54 [expr {$tail_dy + 0.8}] 4.84 [expr {$tail_dy + 1.625}]
via 1 4.69 [expr {$tail_dy + 1.475}]

# Dummy unit: every terminal and both wells on one metal3 net
load pairs_dummy
place pairs_unit 0 0
via 1 0 -2.675
rect metal3 -2.53 -0.15 3.35 0.15
foreach x {-2.38 0 2.38} { via 2 $x 0 }
rect metal3 -2.0 1.975 3.35 2.275
foreach x {-1.19 1.19} { via 2 $x 2.125 }
rect metal3 -6.0 [expr {$tail_dy - 0.05}] 6.0 [expr {$tail_dy + 0.25}]
foreach x {-4.69 4.69} { via 2 $x [expr {$tail_dy + 0.1}] }
rect metal3 -0.15 [expr {$tail_dy - 1.075}] 3.35 [expr {$tail_dy - 0.775}]
via 2 0 [expr {$tail_dy - 0.925}]
rect metal3 3.05 [expr {$tail_dy - 1.075}] 3.35 2.275

# Tail-line diode: gate pad joined to the drain strip, ring to the source
load pairs_diode
place pairs_tail 0 0
rect metal2 -4.79 -1.07 -4.30 -0.6
rect metal2 4.54 0.8 4.84 1.625
via 1 4.69 1.475

# Mirror load with a dummy on each side and a substrate ring. The three mir
# diffusions join the gate line, and each dummy gate joins its own vss diffusion.
load pairs_load
place pairs_nfet 0 0
place pairs_ndummy -9.06 0
place pairs_ndummy 9.06 0
set strap_y [expr {$mirror_finger / 2.0 - 0.2}]
foreach x {-7.52 0 7.52} {
    rect metal1 [expr {$x - 0.15}] $strap_y [expr {$x + 0.15}] [expr {$strap_y + 0.43}]
}
rect metal1 -8.67 $strap_y -7.97 [expr {$strap_y + 0.45}]
rect metal1 9.45 $strap_y 10.15 [expr {$strap_y + 0.45}]
box values 0 0 0 0
set ring [dict merge $sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
sg13g2::guard_ring 21.42 [expr {$mirror_finger + 1.9}] $ring

# Top cell
load pairs
set width [expr {($columns - 1) * $pitch_x}]
set centre_x [expr {$width / 2.0}]
set left [expr {-$pitch_x + 3.05}]
set right [expr {$columns * $pitch_x + 3.35}]

# Units, their well ties and the row buses
foreach {unit row column} $placement {
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    place pairs_unit $x $y

    # the pair's n-well ring to its source
    via 1 $x [expr {$y - 2.675}]

    via 2 [expr {$x - 2.38}] [expr {$y + 1.0}]
    via 2 [expr {$x + 2.38}] [expr {$y - 1.0}]
    via 2 [expr {$x + 1.19}] [expr {$y + 2.125}]
    via 2 $x [expr {$y + $tail_dy - 0.925}]
    via 2 [expr {$x + 4.69}] [expr {$y + $tail_dy + 0.1}]
    set gate($unit) [list [expr {$x - 2.08}] [expr {$y + 1.98}] [expr {$x - 0.30}] [expr {$y + 2.27}]]
}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    foreach dy [list 1.0 -1.0 2.125 [expr {$tail_dy - 0.925}]] {
        rect metal3 -5.0 [expr {$y + $dy - 0.15}] [expr {$width + 5.0}] [expr {$y + $dy + 0.15}]
    }
    rect metal3 $left [expr {$y + $tail_dy - 0.05}] $right [expr {$y + $tail_dy + 0.25}]
}

# Dummy ring around the array, tied to vdd through the row buses
for {set column -1} {$column <= $columns} {incr column} {
    foreach row [list -1 $rows] {
        place pairs_dummy [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
    }
}
for {set row 0} {$row < $rows} {incr row} {
    foreach column [list -1 $columns] {
        place pairs_dummy [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
    }
}
foreach column [list -1 $columns] {
    set x [expr {$column * $pitch_x + 3.05}]
    rect metal3 $x [expr {-$pitch_y + $tail_dy - 1.075}] [expr {$x + 0.3}] [expr {$rows * $pitch_y + 2.275}]
}

# Tail-line diodes below the array
set diode_y [expr {-$pitch_y - 11.6}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    place pairs_diode $x $diode_y
    via 2 $x [expr {$diode_y - 0.925}]
    via 2 [expr {$x + 4.69}] [expr {$diode_y + 0.1}]
}
rect metal3 -5.0 [expr {$diode_y - 1.075}] [expr {$width + 5.0}] [expr {$diode_y - 0.775}]
rect metal3 -5.0 [expr {$diode_y - 0.05}] [expr {$width + 5.0}] [expr {$diode_y + 0.25}]

# Mirror load below the diodes: buses mir, x and vss, ring tied to vss
set load_y [expr {$diode_y - $mirror_finger / 2.0 - 3.9}]
place pairs_load $centre_x $load_y
rect metal3 [expr {$centre_x - 7.67}] [expr {$load_y + 1.35}] [expr {$centre_x + 7.67}] [expr {$load_y + 1.65}]
foreach dx {-7.52 0 7.52} { via 2 [expr {$centre_x + $dx}] [expr {$load_y + 1.5}] }
rect metal3 [expr {$centre_x - 3.91}] [expr {$load_y + 0.35}] [expr {$centre_x + 3.91}] [expr {$load_y + 0.65}]
foreach dx {-3.76 3.76} { via 2 [expr {$centre_x + $dx}] [expr {$load_y + 0.5}] }
rect metal3 [expr {$centre_x - 10.86}] [expr {$load_y - 0.65}] [expr {$centre_x + 10.86}] [expr {$load_y - 0.35}]
foreach dx {-10.0 -8.12 -5.64 -1.88 1.88 5.64 8.12 10.0} { via 2 [expr {$centre_x + $dx}] [expr {$load_y - 0.5}] }
foreach dx {-10.71 10.71} {
    set x [expr {$centre_x + $dx}]
    set y [expr {$load_y - 0.5}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via 1 $x $y
    via 2 $x $y
}

# Spines on metal4 over the centre of the array: x mir fb tail vdd
set top_y [expr {($rows - 1) * $pitch_y + 2.425}]
set spine(x) [list [expr {$centre_x - 1.6}] [expr {$load_y + 0.3}]]
set spine(mir) [list [expr {$centre_x - 0.8}] [expr {$load_y + 1.3}]]
set spine(fb) [list $centre_x 1.925]
set spine(tail) [list [expr {$centre_x + 0.8}] [expr {$diode_y - 1.125}]]
set spine(vdd) [list [expr {$centre_x + 1.6}] [expr {$diode_y - 0.1}]]
foreach net {x mir fb tail vdd} {
    lassign $spine($net) x bottom
    rect metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top_y
}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    via 3 [lindex $spine(x) 0] [expr {$y + 1.0}]
    via 3 [lindex $spine(mir) 0] [expr {$y - 1.0}]
    via 3 [lindex $spine(fb) 0] [expr {$y + 2.125}]
    via 3 [lindex $spine(tail) 0] [expr {$y + $tail_dy - 0.925}]
    via 3 [lindex $spine(vdd) 0] [expr {$y + $tail_dy + 0.1}]
}
via 3 [lindex $spine(tail) 0] [expr {$diode_y - 0.925}]
via 3 [lindex $spine(vdd) 0] [expr {$diode_y + 0.1}]
via 3 [lindex $spine(x) 0] [expr {$load_y + 0.5}]
via 3 [lindex $spine(mir) 0] [expr {$load_y + 1.5}]

# Ports, in the schematic's order
set index 1
foreach net {vdd vss tail fb x} {
    if {$net eq "vss"} {
        pin vss metal3 [expr {$centre_x + 2.5}] [expr {$load_y - 0.65}] [expr {$centre_x + 3.5}] [expr {$load_y - 0.35}] $index
    } else {
        set x [lindex $spine($net) 0]
        pin $net metal4 [expr {$x - 0.2}] [expr {$top_y - 1.0}] [expr {$x + 0.2}] $top_y $index
    }
    incr index
}
for {set unit 0} {$unit < 32} {incr unit} {
    pin g$unit metal2 {*}$gate($unit) $index
    incr index
}

select top cell
puts "pairs: [box width] x [box height]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
