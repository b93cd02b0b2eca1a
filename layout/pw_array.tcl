# Pinwake core layout

# Take the output folder and k (replica cells on RWL) from make, which reads k from the array's generator
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set replica_on_rwl $env(REPLICA_ON_RWL)
set rows 16
set columns 16
set rows_per_tie 4

file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag] {file delete $stale}
units microns
snap internal

# Set the cell pitch (um) along the word line and along the bitline, and the tie row's height
set W 2.94
set H 2.33
set tie_height 1.00

# Paint one rectangle, in um of the current cell
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a rectangle and its image turned half a turn about the cell centre
proc pair {layer x1 y1 x2 y2} {
    global W H
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$W - $x2}] [expr {$H - $y2}] [expr {$W - $x1}] [expr {$H - $y1}]
}

# Label a net on a layer
proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Draw the 6T devices, poly and local wiring that a data cell and a replica cell share.
# Every shape comes with its image turned half a turn, so mirrored rows meet on equal nets.
proc draw_core_of_cell {} {
    global W H

    # pull-down and access diffusion: 0.3 um under MN1, 0.15 um under the long access gate
    pair ndiff 0.40 0.00 0.70 0.86
    pair ndiff 0.40 0.86 0.55 2.01
    pair ndiff 0.40 2.01 0.70 2.33

    # pull-up diffusion: 0.15 um under MP1, widened at the contacts
    pair pdiff 1.32 0.00 1.62 0.32
    pair pdiff 1.32 0.32 1.47 0.76
    pair pdiff 1.32 0.76 1.62 1.06
    rect nwell 1.01 0.00 1.93 $H

    # gates: MN1 (L 0.13), MP1 (L 0.3) and the QB run to its contact; access gate (L 0.9) with its pad
    pair poly 0.22 0.39 1.20 0.52
    pair poly 1.14 0.39 2.03 0.69
    pair poly 1.73 0.55 2.03 0.85
    pair poly 0.09 0.97 0.73 1.87
    pair poly 0.00 1.54 0.30 1.84

    # contacts: VSS, Q, BL, VDD, Q at MP1, QB gate, word line
    pair ndc 0.47 0.09 0.63 0.25
    pair ndc 0.47 0.63 0.63 0.79
    pair ndc 0.47 2.08 0.63 2.24
    pair pdc 1.39 0.09 1.55 0.25
    pair pdc 1.39 0.83 1.55 0.99
    pair pc 1.80 0.62 1.96 0.78
    pair pc 0.07 1.61 0.23 1.77

    # storage straps: Q from MN1 and MP1 up to the gates of MN2 and MP2
    pair m1 0.42 0.60 1.60 1.04
    pair m1 0.98 0.60 1.14 1.76

    # supply and bitline landings, stacked up to the rails
    pair m1 0.00 0.00 0.63 0.31
    pair v1 0.05 0.105 0.25 0.305
    pair m2 -0.10 -0.04 0.30 0.32
    pair v2 0.05 0.105 0.25 0.305
    pair m1 1.32 0.00 1.62 0.34
    pair v1 1.37 0.105 1.57 0.305
    pair m1 0.47 2.015 0.95 2.33
    pair v1 0.70 2.02 0.90 2.22

    # word-line landing: pad contact, via stack and the pad down to the rail
    pair m1 0.02 1.58 0.52 1.80
    pair v1 0.27 1.59 0.47 1.79
    pair m2 0.245 1.015 0.49 1.84
    rect v2 0.27 1.065 0.47 1.265
    rect v2 [expr {$W - 0.47}] 1.065 [expr {$W - 0.27}] 1.265

    # bitline and supply tracks, VSS rails at the row edges
    pair m2 0.70 0.00 0.90 $H
    rect m2 1.37 0.00 1.57 $H
    rect m3 0.00 0.00 $W 0.31
    rect m3 0.00 [expr {$H - 0.31}] $W $H
}

# Draw the data cell
load pw_bitcell -silent
draw_core_of_cell
rect m3 0.00 1.015 $W 1.315
tag BL metal2 0.70 1.00 0.90 1.20
tag BLB metal2 2.04 1.00 2.24 1.20
tag WL metal3 1.37 1.10 1.57 1.25
tag VDD metal2 1.37 1.60 1.57 1.80
tag VSS metal3 1.37 0.10 1.57 0.20
tag Q metal1 0.98 1.00 1.14 1.20
tag QB metal1 1.80 1.13 1.96 1.33
save pw_bitcell

# Draw the replica cell, with QB on the VDD track and a word line that stops short of the row's own
load pw_rcell -silent
draw_core_of_cell
rect v1 1.37 1.45 1.57 1.65
rect m3 0.22 1.015 [expr {$W - 0.22}] 1.315
tag RBL metal2 0.70 1.00 0.90 1.20
tag RBLB metal2 2.04 1.00 2.24 1.20
tag WL metal3 1.37 1.10 1.57 1.25
tag VDD metal2 1.37 1.80 1.57 1.95
tag VSS metal3 1.37 0.10 1.57 0.20
tag Q metal1 0.98 1.00 1.14 1.20
save pw_rcell

# Draw the tie row's piece of a column: well tie in the N-well and the VDD rail on Metal3.
# The row is 1 um tall so that the P+ implant of the pull-ups above and below stays clear of the
# well tie and is not joined around it.
set middle [expr {$tie_height / 2}]
proc tie_rect {layer x1 x2 half} {
    global middle
    rect $layer $x1 [expr {$middle - $half}] $x2 [expr {$middle + $half}]
}

load pw_tie -silent
rect nwell 1.01 -0.03 1.93 [expr {$tie_height + 0.03}]
tie_rect nsd 1.25 1.69 0.15
tie_rect nsc 1.39 1.55 0.08
tie_rect m1 1.30 1.64 0.15
tie_rect v1 1.37 1.57 0.10
rect m2 0.70 0.00 0.90 $tie_height
rect m2 1.37 0.00 1.57 $tie_height
rect m2 2.04 0.00 2.24 $tie_height
rect m3 0.00 0.30 $W [expr {$tie_height - 0.30}]
tie_rect v2 1.37 1.57 0.10
save pw_tie

# Draw the substrate tie of a column edge, clear of the N-wells so that its implant stays apart
load pw_tap -silent
tie_rect psd -0.36 0.36 0.15
tie_rect psc -0.08 0.08 0.08
tie_rect m1 -0.25 0.30 0.15
tie_rect v1 0.05 0.25 0.10
rect m2 -0.10 0.00 0.30 $tie_height
save pw_tap

# Place one cell with its lower left corner at x, y.
# Odd rows are mirrored top to bottom, so each pair of rows meets on its shared edge.
proc place {cell name x y row} {
    global W H
    if {[row_mirrored $row]} {
        getcell $cell v child 0 0 parent $x [expr {$y + $H}]
    } else {
        getcell $cell child 0 0 parent $x $y
    }
    identify $name
}

proc row_mirrored {row} {
    return [expr {$row % 2}]
}

# Find a row's bottom edge, with a tie row below every group of rows
proc row_bottom {row} {
    global H tie_height rows_per_tie
    return [expr {($row / $rows_per_tie + 1) * $tie_height + $row * $H}]
}

load pw_array -silent
set replica_x [expr {$columns * $W}]
set top [expr {[row_bottom [expr {$rows - 1}]] + $H}]

# Place the cells, with the replica column beside column 15
for {set row 0} {$row < $rows} {incr row} {
    set y [row_bottom $row]
    for {set column 0} {$column < $columns} {incr column} {
        place pw_bitcell Xr${row}c${column} [expr {$column * $W}] $y $row
    }
    place pw_rcell Xr${row}rep $replica_x $y $row
}

# Place a tie row under every group of rows and one above the last
for {set group 0} {$group <= $rows / $rows_per_tie} {incr group} {
    set y [expr {$group * ($rows_per_tie * $H + $tie_height)}]
    for {set column 0} {$column <= $columns + 1} {incr column} {
        getcell pw_tap child 0 0 parent [expr {$column * $W}] $y
        identify Xtap${group}c${column}
        if {$column < $columns + 1} {
            getcell pw_tie child 0 0 parent [expr {$column * $W}] $y
            identify Xtie${group}c${column}
        }
    }
}

# Connect the replica word lines: rows below k to the RWL strap on Metal4, the others to their VSS rail
set rwl_top 0
for {set row 0} {$row < $rows} {incr row} {
    set y [row_bottom $row]
    if {$row < $replica_on_rwl} {
        rect v3 [expr {$replica_x + 1.37}] [expr {$y + 1.065}] [expr {$replica_x + 1.57}] [expr {$y + 1.265}]
        set rwl_top [expr {$y + 1.50}]
    } elseif {[row_mirrored $row]} {
        rect m3 [expr {$replica_x + 1.20}] [expr {$y + 1.23}] [expr {$replica_x + 1.74}] [expr {$y + $H - 0.20}]
    } else {
        rect m3 [expr {$replica_x + 1.20}] [expr {$y + 0.20}] [expr {$replica_x + 1.74}] [expr {$y + 1.10}]
    }
}
if {$replica_on_rwl > 0} {
    rect m4 [expr {$replica_x + 1.32}] 0 [expr {$replica_x + 1.62}] $rwl_top
}

# Strap VSS on Metal4 at both edges, with a via on every VSS rail
set strap_left 0.10
set strap_right [expr {$replica_x + 2.54}]
foreach strap_x [list $strap_left $strap_right] {
    rect m4 $strap_x 0 [expr {$strap_x + 0.30}] $top
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_bottom $row]
        if {$row % $rows_per_tie == 0} {
            rect v3 [expr {$strap_x + 0.05}] [expr {$y + 0.08}] [expr {$strap_x + 0.25}] [expr {$y + 0.28}]
        } else {
            rect v3 [expr {$strap_x + 0.05}] [expr {$y - 0.10}] [expr {$strap_x + 0.25}] [expr {$y + 0.10}]
        }
        if {$row % $rows_per_tie == $rows_per_tie - 1} {
            rect v3 [expr {$strap_x + 0.05}] [expr {$y + $H - 0.28}] [expr {$strap_x + 0.25}] [expr {$y + $H - 0.08}]
        }
    }
}

# Label every port on metal in the top cell
set port 0
proc port_label {name layer x1 y1 x2 y2} {
    global port
    tag $name $layer $x1 $y1 $x2 $y2
    port make [incr port]
}
for {set row 0} {$row < $rows} {incr row} {
    set y [row_bottom $row]
    port_label WL$row metal3 0.00 [expr {$y + 1.065}] 0.30 [expr {$y + 1.265}]
}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $W}]
    port_label BL$column metal2 [expr {$x + 0.70}] 0.00 [expr {$x + 0.90}] 0.20
    port_label BLB$column metal2 [expr {$x + 2.04}] 0.00 [expr {$x + 2.24}] 0.20
}
port_label RWL metal4 [expr {$replica_x + 1.32}] 0.00 [expr {$replica_x + 1.62}] 0.20
port_label RBL metal2 [expr {$replica_x + 0.70}] 0.00 [expr {$replica_x + 0.90}] 0.20
port_label RBLB metal2 [expr {$replica_x + 2.04}] 0.00 [expr {$replica_x + 2.24}] 0.20
port_label VDD metal2 1.37 0.00 1.57 0.20
port_label VSS metal4 $strap_left 0.00 [expr {$strap_left + 0.30}] 0.20
save pw_array

# Write the GDS and report the size
gds write pw_array
puts "pw_array: [format %.2f [expr {($replica_x + $W) * ($top + $tie_height)}]] um2 drawn, cell [format %.2f [expr {$W * $H}]] um2, k = $replica_on_rwl"
quit -noprompt
