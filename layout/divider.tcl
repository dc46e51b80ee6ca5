# ----------------------------------------------------------------------------
# divider.tcl  Drawn gain-of-two divider, written to build/layout
# ----------------------------------------------------------------------------
# Coordinates are in um, with the origin at the centre of the resistor row.
# Slots 0 to 9 run from left to right, so slot k sits at x = (k - 4.5) pitch.

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout
file mkdir $out
cd $out

snap internal
units internal
load divider
box values 0 0 0 0

source $root/layout/draw.tcl

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------
# One kit array of ten res_high_po units, 2.85 um wide and 42.5 um long as
# extracted. The kit draws the body 0.16 um short of l and adds it back in
# extraction. Its own guard ring is left out, because it carries no metal.
set units 10
set p [sky130::sky130_fd_pr__res_high_po_2p85_defaults]
dict set p l     42.5
dict set p nx    $units
dict set p guard 0
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 {*}$p]

# row edge and the north end contacts, measured in the kit's cell
load $cell
select top cell
lassign [select bbox] - - right -
select top cell
select area metal1
lassign [select bbox] - - - contact_high
box values -$right 0 $right $contact_high
select area metal1
lassign [select bbox] - contact_low
load divider

box values 0 0 0 0
set instance [getcell $cell child 0 0 parent 0 0]
select cell $instance
identify row

set row_edge     [expr {$right / 200.0}]
set pitch        [expr {(2 * $row_edge - [dict get $p w]) / ($units - 1)}]
set contact_low  [expr {$contact_low / 200.0}]
set contact_high [expr {$contact_high / 200.0}]
set contact_y    [expr {($contact_low + $contact_high) / 2}]

proc slot_x {k} {
    global pitch units
    return [expr {($k - ($units - 1) / 2.0) * $pitch}]
}

# North end contacts of slots j and k joined in metal1
proc strap {j k} {
    global contact_y contact_high
    rect metal1 [slot_x $j] [expr {$contact_y - 0.5}] [slot_x $k] $contact_high
}

# South end contacts of slots j and k joined on a metal2 track, each carried
# down to it in metal1
set track_y {-24.0 -24.8 -25.6 -26.4}

proc link {j k track} {
    global track_y contact_low
    set y [lindex $track_y $track]
    foreach x [list [slot_x $j] [slot_x $k]] {
        rect metal1 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] -$contact_low
        via1 $x $y
    }
    bus $y [expr {min([slot_x $j], [slot_x $k])}] [expr {max([slot_x $j], [slot_x $k])}]
}

# ----------------------------------------------------------------------------
# Strings
# ----------------------------------------------------------------------------
# The row reads D A B B A A B B A D, so both strings have their centroid at
# its centre. Each string is chained through two south links of four pitches
# and one north strap of one pitch, so both carry the same metal and vias. A
# takes the inner and outer south tracks and B the two between, so the drops
# of the two strings add up to the same length.

# string A from top: slots 8, 4, 5, 1
link  8 4 3
strap 4 5
link  5 1 0

# string B to bottom: slots 2, 6, 7, 3
link  2 6 1
strap 6 7
link  7 3 2

# tap, at the middle of the strap from the last A unit to the first B unit
strap 1 2
set tap_x [expr {([slot_x 1] + [slot_x 2]) / 2}]
via1 $tap_x $contact_y

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
# p+ ring on vss, 0.6 um clear of the row
set ring_x     [expr {$row_edge + 1.1}]
set ring_north [expr {$contact_high + 1.2}]
set ring_south [expr {[lindex $track_y end] - 1.0}]
ring psd psc -$ring_x $ring_south $ring_x $ring_north

# dummies, both ends on the ring
foreach k {0 9} {
    set x [slot_x $k]
    rect metal1 [expr {$x - 0.5}] [expr {$contact_y - 0.5}] [expr {$x + 0.5}] [expr {$ring_north - 0.25}]
    rect metal1 [expr {$x - 0.5}] [expr {$ring_south + 0.25}] [expr {$x + 0.5}] [expr {-$contact_y + 0.5}]
}

# ----------------------------------------------------------------------------
# Ports, in the order of the subcircuit
# ----------------------------------------------------------------------------
# top, tap and bottom leave the ring to the north in metal2
via1 [slot_x 8] $contact_y
via1 [slot_x 3] $contact_y
foreach x [list [slot_x 8] $tap_x [slot_x 3]] {
    rect metal2 [expr {$x - 0.25}] [expr {$contact_y - 0.16}] [expr {$x + 0.25}] $ring_north
}

set index 1
foreach {name layer x y} [list \
    top    metal2 [slot_x 8] [expr {$ring_north - 0.25}] \
    tap    metal2 $tap_x     [expr {$ring_north - 0.25}] \
    bottom metal2 [slot_x 3] [expr {$ring_north - 0.25}] \
    vss    metal1 0          [expr {$ring_south + 0.05}] \
] {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "divider bbox um: [lmap v [box values] {expr {$v / 200.0}}]"
gds write $out/divider.gds
quit -noprompt
