# kabrbl bit cell and array

set cell_width 7.40
set cell_height 2.90
set tie_width 1.45
set rows 16
set columns 16
set group 4

# Paint a box given in um, shifted by origin and mirrored by side
set origin 0
set side 1
proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$::origin + $::side * $x1}]
    set x2 [expr {$::origin + $::side * $x2}]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# Label a port on a speck of metal. Magic moves a label with no paint of the edit cell
# under it to space, and then writes no text for it.
proc pin {name layer x y {number 0}} {
    set ::origin 0
    set ::side 1
    rect $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    label $name c $layer
    if {$number > 0} {port make $number}
}

# Draw one half of the cross-coupled pair, mirrored about the cell's centre line
proc core_half {} {
    # Draw the N row: bit line, PG, storage node, PD, ground
    rect ndiff 0.72 0.74 2.16 0.94
    rect ndiff 1.86 0.69 2.16 0.99
    rect ndiff 1.29 0.69 1.59 0.99
    rect ndiff 0.72 0.69 1.02 0.99

    # Draw the P row: storage node, PU, shared VDDC
    rect pdiff 0.00 1.885 1.59 2.035
    rect pdiff 1.29 1.81 1.59 2.11
    rect pdiff 0.00 1.81 0.15 2.11

    # PG at the outer end, its poly running down into the word-line strap
    rect poly 1.66 0.25 1.79 1.12
    # PD and PU share one poly shape, 0.13 um long over the N row and 1.0 um over the P row
    rect poly 1.09 0.56 1.22 1.06
    rect poly 0.22 1.06 1.22 2.215

    # Set contacts 0.14 um off the gates so that the dogbones keep 0.07 um from the poly
    rect ndc 1.93 0.76 2.09 0.92
    rect ndc 1.36 0.76 1.52 0.92
    rect ndc 0.79 0.76 0.95 0.92
    rect pdc 1.36 1.88 1.52 2.04

    # Connect bit line, storage node and ground
    rect m1 1.905 0.71 2.115 1.30
    rect via1 1.91 1.05 2.11 1.25
    rect m2 1.91 0.00 2.11 2.90
    rect m1 1.36 0.71 1.52 2.09
    rect m1 0.79 0.00 0.95 0.97

    # Stack the word line up to Metal3
    rect via1 0.30 0.52 0.50 0.72
    rect m2 0.20 0.42 0.60 0.82
    rect via2 0.30 0.52 0.50 0.72
}

# Draw the bit cell as the array holds it, with the pair in the middle, the read buffer on the right and no taps
proc draw_core {} {
    load kabrbl_core -silent
    set ::origin 2.38

    # Draw well and rails
    set ::side 1
    rect nwell -2.38 1.50 5.02 2.90
    rect m1 -2.38 0.00 5.02 0.20
    rect m1 -2.38 2.70 5.02 2.90

    # Draw PG_L, PD_L, PU_L on the left and PG_R, PD_R, PU_R on the right
    foreach ::side {-1 1} {
        core_half
    }
    set ::side 1

    # Join both pass gates under the N row
    rect poly -1.79 0.25 1.79 0.38
    rect poly -0.15 0.25 0.15 0.77
    rect pc -0.08 0.54 0.08 0.70
    rect m1 -0.55 0.515 0.55 0.725

    # Cross-couple: Q to the right gate on the lower track, QB to the left gate on the upper one
    rect m1 -1.52 1.15 0.85 1.31
    rect pc 0.64 1.15 0.80 1.31
    rect m1 -0.85 1.49 3.52 1.65
    rect pc -0.80 1.49 -0.64 1.65

    # Stack VDDC up to Metal3
    rect pdc -0.08 1.88 0.08 2.04
    rect m1 -0.105 1.83 0.105 2.52
    rect via1 -0.10 2.27 0.10 2.47
    rect m2 -0.20 2.17 0.20 2.57
    rect via2 -0.10 2.27 0.10 2.47

    # Draw RF, RD and RA in one N row, channels top-aligned 0.31 um under the well
    rect ndiff 2.37 0.29 3.07 1.19
    rect ndiff 3.07 0.69 3.95 1.19
    rect ndiff 3.95 0.89 4.86 1.19
    # RF next to the pair, its 0.9 um width the full height of the row
    rect poly 2.71 0.11 2.84 1.83
    # RD gated from the QB track above the row
    rect poly 3.14 0.51 3.64 1.72
    # RA next to RBL, and RP on the same poly narrowed to 0.13 um
    rect poly 4.02 0.71 4.52 2.03
    rect poly 4.05 2.03 4.18 2.505
    # Join the RF and RA gates over RD
    rect poly 2.84 1.90 4.02 2.03
    rect poly 2.625 1.83 2.925 2.13

    # Draw RP in the well above RA
    rect pdiff 3.68 2.10 3.98 2.40
    rect pdiff 3.98 2.175 4.25 2.325
    rect pdiff 4.25 2.10 4.55 2.40

    # Contact the read stack
    rect ndc 2.44 0.36 2.60 1.12
    rect ndc 3.75 0.96 3.91 1.12
    rect ndc 4.63 0.96 4.79 1.12
    rect pdc 3.75 2.17 3.91 2.33
    rect pdc 4.32 2.17 4.48 2.33
    rect pc 2.695 1.90 2.855 2.06
    rect pc 3.31 1.49 3.47 1.65

    # Connect RF to VSS, node A, and RP to VDD
    rect m1 2.44 0.00 2.60 1.17
    rect m1 3.75 0.91 3.91 2.38
    rect m1 4.32 2.12 4.48 2.90

    # Stack RWL up to Metal3, well clear of BLB and RBL.
    # The Metal2 pad steps RWL down to midway between WL and VDDC, about 0.7 um from each.
    rect m1 2.645 1.845 3.25 2.06
    rect via1 3.00 1.85 3.20 2.05
    rect m2 2.92 1.30 3.28 2.15
    rect via2 3.00 1.40 3.20 1.60

    # Run RBL on Metal2 at least 0.45 um from the next line on either side
    rect m1 4.605 0.91 4.815 1.50
    rect via1 4.61 1.25 4.81 1.45
    rect m2 4.61 0.00 4.81 2.90

    # Run the row lines on Metal3
    rect m3 -2.38 0.52 5.02 0.72
    rect m3 -2.38 1.40 5.02 1.60
    rect m3 -2.38 2.27 5.02 2.47

    save kabrbl_core
}

# Draw the tie cell: substrate tap on the VSS rail, well tap on the VDD rail, and supply straps
proc draw_tie {} {
    load kabrbl_tie -silent
    set ::origin 0
    set ::side 1
    set width $::tie_width
    rect nwell 0 1.50 $width 2.90

    # Keep the taps 0.25 um inside the edge, so that the well encloses them at the array's sides.
    # Contacts and vias stay 0.09 um and 0.11 um off the rail's centre line to clear the mirrored row's.
    rect m1 0 0.00 $width 0.36
    rect m1 0 2.54 $width 2.90
    rect psd 0.25 0.00 1.20 0.32
    rect psc 0.60 0.09 1.10 0.25
    rect nsd 0.25 2.58 1.20 2.90
    rect nsc 0.35 2.65 0.85 2.81

    # Strap VSS 0.5 um clear of the RBL on the left, VDD on the right
    rect m2 0.30 0.00 0.60 2.90
    rect via1 0.35 0.11 0.55 0.31
    rect m2 0.85 0.00 1.15 2.90
    rect via1 0.90 2.59 1.10 2.79

    # Pass the row lines through
    rect m3 0 0.52 $width 0.72
    rect m3 0 1.40 $width 1.60
    rect m3 0 2.27 $width 2.47
    save kabrbl_tie
}

# Place a cell with its lower left corner at x, y, upside down if flip is set
proc place {name x y flip id} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    if {$flip} {getcell $name v} else {getcell $name}
    identify $id
}

# Find the left edge of a cell column
proc column_x {column} {
    expr {($column / $::group + 1) * $::tie_width + $column * $::cell_width}
}

# Draw the lone cell for its own checks and benches: the bit cell with a tie on its right.
# A bit cell alone fails the latch-up rules. The tie also stands in for the array's neighbour
# beside RBL, and extra well above it encloses the well tap.
proc draw_cell {} {
    load kabrbl_cell -silent
    set ::origin 0
    set ::side 1
    place kabrbl_core 0 0 0 xcore
    place kabrbl_tie $::cell_width 0 0 xtie
    rect nwell 0 2.90 [expr {$::cell_width + $::tie_width}] 3.15

    # Label the ports in the schematic's order
    pin WL m3 0.30 0.62 1
    pin RWL m3 0.30 1.50 2
    pin BL m2 0.37 0.10 3
    pin BLB m2 4.39 0.10 4
    pin RBL m2 7.09 0.10 5
    pin VDDC m3 0.30 2.37 6
    pin VDD m1 0.30 2.80 7
    pin VSS m1 0.30 0.10 8
    save kabrbl_cell
}

# Report Magic's DRC count for a cell
proc magic_drc {name} {
    load $name
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "kabrbl_array.tcl: $name has $count Magic DRC errors"
}

# Start from empty cells, since load would paint over the last run's files
file delete -force kabrbl_core.mag kabrbl_tie.mag kabrbl_cell.mag kabrbl_array.mag

# Keep Magic's DRC off until the end. Its error tiles grow a cell's bounding box, and getcell
# places an upside-down cell by that box.
drc off
puts "kabrbl_array.tcl: drawing the bit cell, the tie cell and the lone cell"
draw_core
draw_tie
draw_cell

# Place the cells, odd rows upside down to share rails with the row below
puts "kabrbl_array.tcl: placing $rows x $columns cells"
load kabrbl_array -silent
set group_pitch [expr {$group * $cell_width + $tie_width}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $cell_height}]
    set flip [expr {$row % 2}]
    for {set column 0} {$column < $columns} {incr column} {
        place kabrbl_core [column_x $column] $y $flip xcell_${row}_${column}
    }
    # Place tie columns at both edges and after every group of cells
    for {set tie 0} {$tie <= $columns / $group} {incr tie} {
        place kabrbl_tie [expr {$tie * $group_pitch}] $y $flip xtie_${row}_${tie}
    }
}

# Label the row lines at the left edge, in the order of the schematic's ports
set width [column_x $columns]
set number 1
foreach {line offset} {WL 0.62 RWL 1.50 VDDC 2.37} {
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        set y [expr {$row % 2 ? ($row + 1) * $cell_height - $offset : $row * $cell_height + $offset}]
        pin "$line\[$row\]" m3 0.10 $y $number
        incr number
    }
}

# Label the bit lines at the bottom edge
foreach {line offset} {BL 0.37 BLB 4.39 RBL 7.09} {
    for {set column [expr {$columns - 1}]} {$column >= 0} {incr column -1} {
        set x [expr {[column_x $column] + $offset}]
        pin "$line\[$column\]" m2 $x 0.10 $number
        incr number
    }
}

# Label the supplies on the left tie column's straps
pin VDD m2 1.00 0.10 $number
incr number
pin VSS m2 0.45 0.10 $number
save kabrbl_array

# Write the array's GDS
puts "kabrbl_array.tcl: writing kabrbl_array.gds, [format %.2f $width] x [format %.2f [expr {$rows * $cell_height}]] um"
gds write kabrbl_array

# Check the lone cell with Magic's rules, though the kit's KLayout deck has the last word
drc on
magic_drc kabrbl_cell
quit -noprompt
