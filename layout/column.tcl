# one bit-line column: sense amplifier at the bottom, bitcells, precharge at the top
# run from the build folder; writes NAME.gds and the .mag files beside it
# COLUMN_ROWS (16 or 64) and COLUMN_NAME (column or column64) come from the environment

set here [file dirname [file normalize [info script]]]
set rows 16
set column_name column
if {[info exists env(COLUMN_ROWS)]} { set rows $env(COLUMN_ROWS) }
if {[info exists env(COLUMN_NAME)]} { set column_name $env(COLUMN_NAME) }
if {$rows % 8 != 0} {
    puts "column: $rows rows is not a multiple of 8"
    quit -noprompt
}
source [file join $here paint.tcl]

source [file join $here bitcell.tcl]
set cell_width $width
set cell_height $height
source [file join $here precharge.tcl]
set precharge_height $height
source [file join $here sense_amp.tcl]
set sense_height $height
set sense_sae_y $sae_y

# well and substrate taps after every eighth cell (between cells 7 and 8, 15 and 16, ...),
# which keep every diffusion of the cells within the latch-up distance of a tap
set tap_height 1.40
new_cell bacsen_tap
rect nwell 1.79 0 2.73 $tap_height
rect nsd 1.97 0.45 2.55 0.95
rect nsc 2.175 0.615 2.345 0.785
rect li 2.095 0.615 2.425 0.785
foreach x {0.25 3.32} {
    rect psd $x 0.45 [expr {$x + 0.95}] 0.95
    foreach dx {0.12 0.52} {
        rect psc [expr {$x + $dx}] 0.615 [expr {$x + $dx + 0.17}] 0.785
    }
    rect li [expr {$x + 0.04}] 0.615 [expr {$x + 0.91}] 0.785
}
foreach x {0.44 2.26 4.08} {
    stack $x 0.70 m2
}
foreach {x1 x2} {0.29 0.59 1.10 1.40 2.11 2.41 3.12 3.42 3.93 4.23} {
    rect m2 $x1 0 $x2 $tap_height
}

new_cell $column_name

proc place {cell y} {
    getcell $cell child 0 0 parent 0um ${y}um
}

# a labelled piece of metal over a port
proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1um 0 0 0 c $layer
}

place bacsen_sense_amp 0
set tap_rows [expr {$rows / 8 - 1}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$sense_height + $row * $cell_height + ($row / 8) * $tap_height}]
    if {$row > 0 && $row % 8 == 0} {
        place bacsen_tap [expr {$y - $tap_height}]
    }
    place bacsen_bitcell $y
    port wl1_$row m1 0 [expr {$y + 1.97}] 0.30 [expr {$y + 2.20}]
    port wl2_$row m1 0 [expr {$y + 0.64}] 0.30 [expr {$y + 0.87}]
    port br_$row m1 0 [expr {$y + 1.305}] 0.30 [expr {$y + 1.535}]
}
set top [expr {$sense_height + $rows * $cell_height + $tap_rows * $tap_height}]
place bacsen_precharge $top

port pre_n m1 0 [expr {$top + 0.27}] 0.30 [expr {$top + 0.50}]
port sae m1 0 [expr {$sense_sae_y - 0.16}] 0.30 [expr {$sense_sae_y + 0.16}]
port dout m1 3.495 1.72 3.785 2.05
port bl m2 1.10 [expr {$top + 0.30}] 1.40 [expr {$top + 0.60}]
port blb m2 3.12 [expr {$top + 0.30}] 3.42 [expr {$top + 0.60}]
port vdd m2 2.11 [expr {$top + 0.30}] 2.41 [expr {$top + 0.60}]
port vss m2 0.29 [expr {$top + 0.30}] 0.59 [expr {$top + 0.60}]

select top cell
puts [format "$column_name %.3f x %.3f um" $cell_width [expr {$top + $precharge_height}]]

foreach cell [list bacsen_bitcell bacsen_precharge bacsen_sense_amp bacsen_tap $column_name] {
    load $cell
    save $cell
}
load $column_name
gds write $column_name.gds
quit -noprompt
