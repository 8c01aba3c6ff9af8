# bit-line precharge and equalizer, pitch-matched to the bitcell

set width 4.52
set height 5.40

new_cell bacsen_precharge

rect nwell 0 0 $width 4.48

# equalizer xpeq (w 1.0) and pull-ups xpbl, xpblb (w 1.5)
rect pdiff 1.105 0.75 3.415 1.75
rect pdiff 1.105 2.10 3.415 3.60

# pre_n gates, joined below the pull-ups and contacted once at the bottom
rect poly 1.68 1.825 1.83 3.73
rect poly 2.69 1.825 2.84 3.73
rect poly 1.68 1.825 2.84 2.025
rect poly 2.185 0.25 2.335 2.025
rect poly 2.095 0.25 2.425 0.52
rect pc 2.175 0.30 2.345 0.47
rect li 2.095 0.28 2.425 0.49
rect mcon 2.175 0.30 2.345 0.47
rect m1 0 0.27 $width 0.50

# contacts: bl and blb on both strips, vdd between the pull-ups
foreach x {1.25 3.27} {
    foreach y {0.85 1.19 1.53} {
        rect pdc [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
    foreach y {2.20 2.54 2.88 3.22} {
        rect pdc [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
    rect li [expr {$x - 0.085}] 0.77 [expr {$x + 0.085}] 3.47
    via_stack $x 1.25
}
foreach y {2.20 2.54 2.88 3.22} {
    rect pdc 2.175 $y 2.345 [expr {$y + 0.17}]
}
rect li 2.175 2.12 2.345 4.28

# well tap and vdd strap
rect nsd 0.88 3.90 3.69 4.30
foreach x {1.00 1.40 1.80 2.20 2.60 3.00 3.40} {
    rect nsc $x 4.015 [expr {$x + 0.17}] 4.185
    rect mcon $x 4.015 [expr {$x + 0.17}] 4.185
}
rect li 0.92 3.935 3.60 4.265
rect m1 0 3.87 $width 4.33
rect via 2.13 3.97 2.39 4.23

# substrate tap and vss strap, which also join the two vss lines of the cells
rect psd 0.22 4.82 4.30 5.22
foreach x {0.36 0.76 1.16 1.56 1.96 2.36 2.76 3.16 3.56 3.96} {
    rect psc $x 4.935 [expr {$x + 0.17}] 5.105
    rect mcon $x 4.935 [expr {$x + 0.17}] 5.105
}
rect li 0.27 4.855 4.25 5.185
rect m1 0 4.79 $width 5.25
rect via 0.31 4.89 0.57 5.15
rect via 3.95 4.89 4.21 5.15

# met2 lines continued from the cells
rect m2 0.29 0 0.59 5.25
rect m2 3.93 0 4.23 5.25
rect m2 2.11 0 2.41 4.33
rect m2 1.10 0 1.40 1.45
rect m2 3.12 0 3.42 1.45
