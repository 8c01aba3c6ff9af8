# painting helpers shared by the block scripts, coordinates in um

# optional point reflection of everything painted, about (turn_x, turn_y)
set turn {}

proc rect {layer x1 y1 x2 y2} {
    global turn
    if {[llength $turn]} {
        lassign $turn cx cy
        lassign [list [expr {2 * $cx - $x2}] [expr {2 * $cy - $y2}] [expr {2 * $cx - $x1}] [expr {2 * $cy - $y1}]] x1 y1 x2 y2
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}


# mcon, met1 pad and via1 centred on one point, for a vertical met2 line
proc via_stack {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# only the project's own cells: nothing is looked up in the PDK libraries
path search .

# an empty cell in memory, never one read from disk
proc new_cell {name} {
    cellname create $name
    load $name
    box 0 0 0 0
}


# contacts spread across a strip from x1 to x2, with their li bar
proc contacts {cont x1 x2 y1 y2} {
    set count [expr {max(1, int(($x2 - $x1 - 0.29) / 0.34 + 1e-6) + 1)}]
    set start [expr {($x1 + $x2) / 2.0 - ($count * 0.34 - 0.17) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$start + $i * 0.34}]
        rect $cont $x $y1 [expr {$x + 0.17}] $y2
    }
    rect li [expr {$start - 0.085}] $y1 [expr {$start + $count * 0.34 - 0.17 + 0.085}] $y2
}

# vertical diffusion strip with horizontal gates, items from the bottom:
# c contact, g<L> gate, w extra 0.05 um; returns {kind y1 y2} for each item
proc vstrip {diff cont x1 x2 y0 items} {
    set y $y0
    set placed {}
    foreach item $items {
        switch -glob -- $item {
            c {
                set y [expr {$y + 0.06}]
                contacts $cont $x1 $x2 $y [expr {$y + 0.17}]
                lappend placed [list c $y [expr {$y + 0.17}]]
                set y [expr {$y + 0.23}]
            }
            w { set y [expr {$y + 0.05}] }
            g* {
                set length [string range $item 1 end]
                rect poly [expr {$x1 - 0.13}] $y [expr {$x2 + 0.13}] [expr {$y + $length}]
                lappend placed [list g $y [expr {$y + $length}]]
                set y [expr {$y + $length}]
            }
        }
    }
    rect $diff $x1 $y0 $x2 $y
    return $placed
}

# horizontal diffusion strip with vertical gates, items from the left, the same kinds
# and s<d> for d um more
proc hstrip {diff cont y1 y2 x0 items} {
    set x $x0
    set placed {}
    foreach item $items {
        switch -glob -- $item {
            c {
                set x [expr {$x + 0.06}]
                set count [expr {max(1, int(($y2 - $y1 - 0.29) / 0.34 + 1e-6) + 1)}]
                set start [expr {($y1 + $y2) / 2.0 - ($count * 0.34 - 0.17) / 2.0}]
                for {set i 0} {$i < $count} {incr i} {
                    set y [expr {$start + $i * 0.34}]
                    rect $cont $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
                }
                rect li $x [expr {$start - 0.085}] [expr {$x + 0.17}] [expr {$start + $count * 0.34 - 0.17 + 0.085}]
                lappend placed [list c $x [expr {$x + 0.17}]]
                set x [expr {$x + 0.23}]
            }
            w { set x [expr {$x + 0.05}] }
            s* { set x [expr {$x + [string range $item 1 end]}] }
            g* {
                set length [string range $item 1 end]
                rect poly $x [expr {$y1 - 0.13}] [expr {$x + $length}] [expr {$y2 + 0.13}]
                lappend placed [list g $x [expr {$x + $length}]]
                set x [expr {$x + $length}]
            }
        }
    }
    rect $diff $x0 $y1 $x $y2
    return $placed
}

# mcon, met1, via1, met2, via2 and met3 pad on one point
proc stack {x y {top m3}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    if {$top eq "m1"} return
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$top eq "m2"} {
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        return
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.20}] [expr {$x + 0.16}] [expr {$y + 0.20}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.20}] [expr {$x + 0.15}] [expr {$y + 0.20}]
}

# via1 with met1 and met2 pads
proc via12 {x y} {
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# via1, met2, via2 and met3 pad on one point of met1
proc up {x y} {
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.20}] [expr {$x + 0.16}] [expr {$y + 0.20}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.20}] [expr {$x + 0.15}] [expr {$y + 0.20}]
}
