# bridged eight-transistor bitcell, painted under the logic rules
# the cell is point symmetric: every shape of the bl half is painted again turned
# by 180 degrees about the centre, which gives the blb half

set width 4.52
set height 2.84

proc pair {layer x1 y1 x2 y2} {
    global width height
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] [expr {$height - $y2}] [expr {$width - $x1}] [expr {$height - $y1}]
}

new_cell bacsen_bitcell

# wells
rect nwell 1.79 0 2.73 $height

# pull-down and bridge (w 1.2), access (w 0.42)
pair ndiff 0.25 0.39 1.45 1.805
pair ndiff 1.03 1.805 1.45 2.32

# pull-up (w 0.42, l 0.5); its vdd end meets the next cell's pull-up
pair pdiff 2.05 0 2.47 1.095

# gates: xnb and xpb on b, bridge on br, access on wl1
pair poly 0.12 0.68 1.95 0.83
pair poly 1.92 0.33 2.60 0.83
pair poly 2.47 0.33 2.955 0.60
rect poly 0.12 1.345 4.40 1.495
rect poly 2.095 1.27 2.425 1.57
pair poly 0.52 1.88 1.58 2.03
pair poly 0.52 1.95 0.85 2.22

# diffusion contacts: vss, q, a, bl, vdd, q at the pull-up
pair ndc 0.35 0.45 0.52 0.62
pair ndc 0.75 0.45 0.92 0.62
pair ndc 0.45 0.89 0.62 1.06
pair ndc 0.95 0.89 1.12 1.06
pair ndc 1.20 1.575 1.37 1.745
pair ndc 1.155 2.09 1.325 2.26
pair pdc 2.175 0.10 2.345 0.27
pair pdc 2.175 0.885 2.345 1.055

# poly contacts: b (a in the turned half), br, wl1
pair pc 2.705 0.38 2.875 0.55
rect pc 2.175 1.335 2.345 1.505
pair pc 0.60 2.00 0.77 2.17

# local interconnect
pair li 0.27 0.255 1.00 0.62
pair li 0.37 0.885 2.425 1.06
pair li 1.12 1.575 1.815 1.745
pair li 1.645 1.575 1.815 2.54
pair li 1.155 2.01 1.325 2.59
pair li 2.095 0 2.425 0.27
rect li 2.095 1.32 2.425 1.52
pair li 0.52 1.985 0.85 2.185

# row lines in met1, one contact each
rect m1 0 1.305 $width 1.535
pair m1 0 1.97 $width 2.20
rect mcon 2.175 1.335 2.345 1.505
pair mcon 0.60 2.00 0.77 2.17

# bit lines and supplies in met2
pair m2 0.29 0 0.59 $height
pair m2 1.10 0 1.40 $height
rect m2 2.11 0 2.41 $height
pair mcon 0.36 0.255 0.53 0.425
pair m1 0.315 0.18 0.575 0.50
pair via 0.315 0.21 0.575 0.47
pair mcon 1.155 2.42 1.325 2.59
pair m1 1.12 2.345 1.38 2.665
pair via 1.12 2.375 1.38 2.635
pair mcon 2.175 0.10 2.345 0.27
pair m1 2.13 0 2.39 0.345
pair via 2.13 0.05 2.39 0.31
