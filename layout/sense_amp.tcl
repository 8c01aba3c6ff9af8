# strongarm sense amplifier, sr latch and output driver, pitch-matched to the bitcell

# device sizes, kept here because the amplifier may still be resized; strips grow away
# from fixed edges, so a much larger device also needs its neighbours moved

# input pair and latch nfets: w and l of one finger; the pair strip holds two fingers
# of inp and two of inn, the latch strip four of lnset and four of lnreset
set finger_w 1.2
set pair_l 0.5
set latch_l 0.3

# tail: two fingers of tail_w side by side
set tail_w 2.0
set tail_l 0.15

# pfets
set latch_p_w 2.0
set precharge_p_w 0.5

# buffers, sr latch and driver (n, p)
set buf1_w {0.64 1.26}
set buf2_w {0.84 1.0}
set nand_w {1.2 1.5}
set driver_w {1.0 2.0}

set width 4.52

# vertical tracks: set_n, reset_n, mid_set, tail, mid_reset, q, q_n in met2;
# vss, sae, vdd in met3; bl and blb in met1 beside the pair
set x_set 0.70
set x_reset 3.82
set x_mid_set 1.76
set x_tail 2.26
set x_mid_reset 2.76
set x_q 1.22
set x_qn 3.30
set x_vss 0.30
set x_sae 2.80
set x_vdd 4.22

new_cell bacsen_sense_amp

proc track {layer x y1 y2 {half 0.10}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# taps under a met1 rail across the cell
proc rail {tap cont y1 y2 x_power} {
    global width
    rect $tap 0.22 $y1 4.30 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    for {set x 0.35} {$x < 4.1} {set x [expr {$x + 0.40}]} {
        rect $cont $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    rect li 0.25 [expr {$y - 0.10}] 4.27 [expr {$y + 0.10}]
    rect m1 0 [expr {$y - 0.16}] $width [expr {$y + 0.16}]
    up $x_power $y
}

# poly contact on a vertical gate at x, level y, with its li pad
proc gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
}

# logic: row z holds the drivers, row x the set side, row y is row x turned

# vdd rail and row z pfets
rail nsd nsc 0.20 0.60 $x_vdd
rect nwell 0 0 $width 3.10
lassign $driver_w wn wp
set z_gap 2.87
hstrip pdiff pdc [expr {$z_gap - $wp}] $z_gap 0.735 {c s0.12 g0.15 s0.12 c}
hstrip pdiff pdc [expr {$z_gap - $wp}] $z_gap 2.815 {c s0.12 g0.15 s0.12 c}
set z_n [expr {$z_gap + 0.80}]
hstrip ndiff ndc $z_n [expr {$z_n + $wn}] 0.735 {c s0.12 g0.15 s0.12 c}
hstrip ndiff ndc $z_n [expr {$z_n + $wn}] 2.815 {c s0.12 g0.15 s0.12 c}
foreach x {1.22 3.30} {
    rect poly [expr {$x - 0.075}] $z_gap [expr {$x + 0.075}] $z_n
    gate_contact $x [expr {$z_gap + 0.40}]
    stack $x [expr {$z_gap + 0.40}] m2
}

# outputs dummy and dout join n and p; supplies go to the rails
foreach x {0.88 3.64} {
    rect li [expr {$x - 0.085}] [expr {$z_gap - 0.2}] [expr {$x + 0.085}] [expr {$z_n + 0.2}]
}
rect mcon 3.555 1.80 3.725 1.97
rect m1 3.495 1.72 3.785 2.05
foreach x {1.56 2.96} {
    rect li [expr {$x - 0.085}] 0.40 [expr {$x + 0.085}] [expr {$z_gap - 0.3}]
    rect li [expr {$x - 0.085}] [expr {$z_n + 0.3}] [expr {$x + 0.085}] 5.14
}

# shared vss rail between row z and row x
set vss_low 4.94
rail psd psc $vss_low [expr {$vss_low + 0.40}] $x_vss

# rows x and y are as tall as their widest n and p devices need
set rail_low [expr {$vss_low + 0.20}]
set n_max [tcl::mathfunc::max [lindex $buf1_w 0] [lindex $buf2_w 0] [lindex $nand_w 0]]
set p_max [tcl::mathfunc::max [lindex $buf1_w 1] [lindex $buf2_w 1] [lindex $nand_w 1]]
set g0 [expr {$rail_low + 0.47 + $n_max}]
set g1 [expr {$g0 + 1.55}]
set rail_high [expr {$g1 + $p_max + 0.47}]
set rail_top [expr {2 * $rail_high - $rail_low}]

proc row_x {} {
    global buf1_w buf2_w nand_w g0 g1 rail_low rail_high

    # n side hangs below the gap, p side stands above it
    lassign $buf1_w n1 p1
    lassign $buf2_w n2 p2
    lassign $nand_w n3 p3
    # both buffers share one strip, drawn at the narrower width; the wider half is then
    # grown from the shared supply contact
    set buffers {c s0.12 g0.15 s0.12 c s0.12 g0.15 s0.12 c}
    hstrip ndiff ndc [expr {$g0 - min($n1, $n2)}] $g0 0.215 $buffers
    hstrip pdiff pdc $g1 [expr {$g1 + min($p1, $p2)}] 0.215 $buffers
    if {$n1 > $n2} {
        rect ndiff 0.215 [expr {$g0 - $n1}] 1.04 $g0
        rect poly 0.625 [expr {$g0 - $n1 - 0.13}] 0.775 $g0
    } else {
        rect ndiff 1.04 [expr {$g0 - $n2}] 1.865 $g0
        rect poly 1.305 [expr {$g0 - $n2 - 0.13}] 1.455 $g0
    }
    if {$p1 > $p2} {
        rect pdiff 0.215 $g1 1.04 [expr {$g1 + $p1}]
        rect poly 0.625 $g1 0.775 [expr {$g1 + $p1 + 0.13}]
    } else {
        rect pdiff 1.04 $g1 1.865 [expr {$g1 + $p2}]
        rect poly 1.305 $g1 1.455 [expr {$g1 + $p2 + 0.13}]
    }
    hstrip ndiff ndc [expr {$g0 - $n3}] $g0 2.135 {c s0.12 g0.15 s0.53 g0.15 s0.12 c}
    hstrip pdiff pdc $g1 [expr {$g1 + $p3}] 2.135 {c s0.12 g0.15 s0.12 c s0.12 g0.15 s0.12 c}
    foreach x {0.70 1.38 2.62 3.30} {
        rect poly [expr {$x - 0.075}] $g0 [expr {$x + 0.075}] $g1
    }

    # supplies: c1 and c5 on both sides
    foreach x {1.04 3.64} {
        rect li [expr {$x - 0.085}] $rail_low [expr {$x + 0.085}] [expr {$g0 - 0.1}]
        rect li [expr {$x - 0.085}] [expr {$g1 + 0.1}] [expr {$x + 0.085}] $rail_high
    }
    rect li 2.195 [expr {$g1 + 0.1}] 2.365 $rail_high

    # set_n in at level a, q out at level a
    set a [expr {$g0 + 0.30}]
    set b [expr {$g0 + 0.76}]
    set c [expr {$g0 + 1.22}]
    gate_contact 0.70 $a
    stack 0.70 $a m2
    rect li 2.195 [expr {$g0 - 0.2}] 2.365 [expr {$a + 0.1}]
    rect li 2.875 [expr {$a - 0.1}] 3.045 [expr {$g1 + 0.2}]
    rect mcon 2.195 [expr {$a - 0.085}] 2.365 [expr {$a + 0.085}]
    rect mcon 2.875 [expr {$a - 0.085}] 3.045 [expr {$a + 0.085}]
    rect m1 1.09 [expr {$a - 0.115}] 3.105 [expr {$a + 0.115}]
    rect via 1.09 [expr {$a - 0.13}] 1.35 [expr {$a + 0.13}]
    rect m1 1.09 [expr {$a - 0.16}] 1.35 [expr {$a + 0.16}]
    rect m2 1.09 [expr {$a - 0.16}] 1.35 [expr {$a + 0.16}]

    # set_b to the nand at level b, q_n in at level b
    rect li 1.635 [expr {$g0 - 0.2}] 1.805 [expr {$g1 + 0.2}]
    gate_contact 2.62 $b
    rect mcon 1.635 [expr {$b - 0.085}] 1.805 [expr {$b + 0.085}]
    rect mcon 2.535 [expr {$b - 0.085}] 2.705 [expr {$b + 0.085}]
    rect m1 1.575 [expr {$b - 0.115}] 2.765 [expr {$b + 0.115}]
    gate_contact 3.30 $b
    stack 3.30 $b m2

    # set to the second buffer at level c
    rect li 0.275 [expr {$g0 - 0.2}] 0.445 [expr {$g1 + 0.2}]
    gate_contact 1.38 $c
    rect li 0.275 [expr {$c - 0.085}] 1.465 [expr {$c + 0.085}]
}

row_x
rect nwell 0 [expr {$g1 - 0.18}] $width [expr {2 * $rail_high - $g1 + 0.18}]
rail nsd nsc [expr {$rail_high - 0.20}] [expr {$rail_high + 0.20}] $x_vdd
set turn [list 2.26 $rail_high]
row_x
set turn {}
rail psd psc [expr {$rail_top - 0.20}] [expr {$rail_top + 0.20}] $x_vss

# logic tracks, q and q_n equal in length
track m2 $x_q 3.11 [expr {$rail_top + 2.03}]
track m2 $x_qn 3.11 [expr {$rail_top + 2.03}]

# tail
set tail_y [expr {$rail_top + 1.20}]
set tail_x0 [expr {2.26 - (0.87 + 2 * $tail_l) / 2.0}]
set tail [hstrip ndiff ndc $tail_y [expr {$tail_y + $tail_w}] $tail_x0 [list c g$tail_l c g$tail_l c]]
lassign [lindex $tail 1] kind gate1_x1 gate1_x2
lassign [lindex $tail 3] kind gate2_x1 gate2_x2
set gate_low [expr {$tail_y - 0.47}]
rect poly $gate1_x1 $gate_low $gate1_x2 $tail_y
rect poly $gate2_x1 $gate_low $gate2_x2 $tail_y
rect poly $gate1_x1 $gate_low $gate2_x2 [expr {$tail_y - 0.17}]
rect poly 2.095 $gate_low 2.425 [expr {$tail_y - 0.17}]
set sae_y [expr {$tail_y - 0.335}]
rect pc 2.175 [expr {$sae_y - 0.085}] 2.345 [expr {$sae_y + 0.085}]
rect li 2.095 [expr {$sae_y - 0.085}] 2.425 [expr {$sae_y + 0.085}]
rect mcon 2.175 [expr {$sae_y - 0.085}] 2.345 [expr {$sae_y + 0.085}]
rect m1 0 [expr {$sae_y - 0.16}] $width [expr {$sae_y + 0.16}]
up $x_sae $sae_y
foreach item [list [lindex $tail 0] [lindex $tail 4]] {
    lassign $item kind contact_x1 contact_x2
    rect li $contact_x1 [expr {$rail_top + 0.10}] $contact_x2 [expr {$tail_y + 0.5}]
}
stack $x_tail [expr {$tail_y + 1.0}] m2

# input pair and latch nfets
# each pair has a strip of its own, common centroid along it (A1, B, A2 for the input pair;
# A1, B1, B2, A2 for the latch); strip ends are dummies shorted to their inner contact
set x1 [expr {2.26 - $finger_w / 2.0}]
set x2 [expr {2.26 + $finger_w / 2.0}]

# the short latch gates need their contacts further out, clear of the contact rows' li
proc reach {distance} {
    global x1 x2 x_left x_right
    set x_left [expr {$x1 - $distance}]
    set x_right [expr {$x2 + $distance}]
}

proc quad_gate {item side net} {
    global x1 x2 x_left x_right x_set x_reset
    lassign $item kind y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    if {$side eq "left"} {
        set x $x_left
        rect poly [expr {$x - 0.165}] $y1 $x1 $y2
    } else {
        set x $x_right
        rect poly $x2 $y1 [expr {$x + 0.165}] $y2
    }
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.10}] [expr {$x + 0.165}] [expr {$y + 0.10}]
    switch $net {
        bl {
            rect li 0.10 [expr {$y - 0.10}] $x [expr {$y + 0.10}]
            rect mcon 0.145 [expr {$y - 0.085}] 0.315 [expr {$y + 0.085}]
        }
        blb {
            rect li $x [expr {$y - 0.10}] 4.42 [expr {$y + 0.10}]
            rect mcon 4.205 [expr {$y - 0.085}] 4.375 [expr {$y + 0.085}]
        }
        set_n {
            rect li [expr {$x_set - 0.13}] [expr {$y - 0.10}] $x [expr {$y + 0.10}]
            stack $x_set $y m2
        }
        reset_n {
            rect li $x [expr {$y - 0.10}] [expr {$x_reset + 0.13}] [expr {$y + 0.10}]
            stack $x_reset $y m2
        }
    }
    return $y
}

proc quad_contact {item net} {
    global x1 x2 x_set x_reset x_mid_set x_mid_reset x_tail
    lassign $item kind y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    switch $net {
        mid_set { stack $x_mid_set $y m2 }
        mid_reset { stack $x_mid_reset $y m2 }
        tail { stack $x_tail $y m2 }
        set_n {
            rect li [expr {$x_set - 0.13}] $y1 [expr {$x1 + 0.2}] $y2
            stack $x_set $y m2
        }
        reset_n {
            rect li [expr {$x2 - 0.2}] $y1 [expr {$x_reset + 0.13}] $y2
            stack $x_reset $y m2
        }
    }
    return $y
}

# outer contact, dummy gate and inner contact joined in li on one side
proc dummy_tie {outer gate inner side net} {
    global x1 x2 x_left x_right
    if {$side eq "left"} {
        set x $x_left
        set from [expr {$x_left - 0.165}]
        set to [expr {$x1 + 0.1}]
    } else {
        set x $x_right
        set from [expr {$x2 - 0.1}]
        set to [expr {$x_right + 0.165}]
    }
    rect li $from [lindex $outer 1] $to [lindex $outer 2]
    rect li $from [lindex $inner 1] $to [lindex $inner 2]
    set low [expr {min([lindex $outer 1], [lindex $inner 1])}]
    set high [expr {max([lindex $outer 2], [lindex $inner 2])}]
    rect li [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high
    quad_gate $gate $side $net
}

proc next_strip {strip} {
    expr {[lindex $strip end 2] + 0.06 + 0.27}
}

# input pair: dummy tied to tail at each end, bl gates contacted on the left, blb on the right
reach 0.275
set pair_y [expr {$tail_y + $tail_w + 0.5}]
set pair_unit [list c g$pair_l c g$pair_l c]
set a1 [vstrip ndiff ndc $x1 $x2 $pair_y $pair_unit]
set b [vstrip ndiff ndc $x1 $x2 [next_strip $a1] $pair_unit]
set a2 [vstrip ndiff ndc $x1 $x2 [next_strip $b] $pair_unit]
set pair_top [expr {[lindex $a2 end 2] + 0.06}]

dummy_tie [lindex $a1 0] [lindex $a1 1] [lindex $a1 2] right tail
quad_contact [lindex $a1 2] tail
set y_inp_low [quad_gate [lindex $a1 3] left bl]
set y_ms_low [quad_contact [lindex $a1 4] mid_set]

quad_contact [lindex $b 0] mid_reset
quad_gate [lindex $b 1] right blb
quad_contact [lindex $b 2] tail
quad_gate [lindex $b 3] right blb
quad_contact [lindex $b 4] mid_reset

quad_contact [lindex $a2 0] mid_set
quad_gate [lindex $a2 1] left bl
set y_tail_high [quad_contact [lindex $a2 2] tail]
dummy_tie [lindex $a2 4] [lindex $a2 3] [lindex $a2 2] right tail

# bl and blb beside the strip, equal in length, and their step up to met2
set y_jump [expr {$pair_top + 0.15}]
set y_low [expr {$y_inp_low - 0.15}]
rect m1 0.10 $y_low 0.36 [expr {$y_jump + 0.16}]
rect m1 4.16 $y_low 4.42 [expr {$y_jump + 0.16}]
rect m1 0.10 [expr {$y_jump - 0.16}] 1.38 [expr {$y_jump + 0.16}]
rect m1 3.14 [expr {$y_jump - 0.16}] 4.42 [expr {$y_jump + 0.16}]
rect via 1.12 [expr {$y_jump - 0.13}] 1.38 [expr {$y_jump + 0.13}]
rect via 3.14 [expr {$y_jump - 0.13}] 3.40 [expr {$y_jump + 0.13}]

# latch: every quarter has one dummy, shorted to its mid node, so mid_set and mid_reset
# carry the same diffusion and gate overlap; lnset gates contacted on the right, lnreset on the left
reach 0.40
set latch_unit [list c g$latch_l c g$latch_l c g$latch_l c]
set la1 [vstrip ndiff ndc $x1 $x2 [expr {$pair_top + 0.60}] $latch_unit]
set lb1 [vstrip ndiff ndc $x1 $x2 [next_strip $la1] $latch_unit]
set lb2 [vstrip ndiff ndc $x1 $x2 [next_strip $lb1] $latch_unit]
set la2 [vstrip ndiff ndc $x1 $x2 [next_strip $lb2] $latch_unit]
set quad_top [expr {[lindex $la2 end 2] + 0.06}]

dummy_tie [lindex $la1 0] [lindex $la1 1] [lindex $la1 2] left mid_set
quad_contact [lindex $la1 2] mid_set
quad_gate [lindex $la1 3] right reset_n
quad_contact [lindex $la1 4] set_n
quad_gate [lindex $la1 5] right reset_n
quad_contact [lindex $la1 6] mid_set

quad_contact [lindex $lb1 0] mid_reset
quad_gate [lindex $lb1 1] left set_n
quad_contact [lindex $lb1 2] reset_n
quad_gate [lindex $lb1 3] left set_n
quad_contact [lindex $lb1 4] mid_reset
dummy_tie [lindex $lb1 6] [lindex $lb1 5] [lindex $lb1 4] right mid_reset

dummy_tie [lindex $lb2 0] [lindex $lb2 1] [lindex $lb2 2] right mid_reset
quad_contact [lindex $lb2 2] mid_reset
quad_gate [lindex $lb2 3] left set_n
quad_contact [lindex $lb2 4] reset_n
quad_gate [lindex $lb2 5] left set_n
quad_contact [lindex $lb2 6] mid_reset

quad_contact [lindex $la2 0] mid_set
quad_gate [lindex $la2 1] right reset_n
quad_contact [lindex $la2 2] set_n
quad_gate [lindex $la2 3] right reset_n
quad_contact [lindex $la2 4] mid_set
dummy_tie [lindex $la2 6] [lindex $la2 5] [lindex $la2 4] left mid_set

# pfets: latch pair (h2) and the precharge of the four inner nodes (h1)
set h2_y [expr {$quad_top + 1.65}]
set h2_top [expr {$h2_y + $latch_p_w}]
set h2 [hstrip pdiff pdc $h2_y $h2_top 1.675 {c g0.15 c g0.15 c}]
set y_b [expr {$h2_y - 0.90}]
set y_a [expr {$h2_y - 0.40}]
rect poly 1.965 [expr {$y_a - 0.165}] 2.115 $h2_y
rect poly 2.405 [expr {$y_b - 0.165}] 2.555 $h2_y
gate_contact 2.04 $y_a
gate_contact 2.48 $y_b
rect mcon 1.955 [expr {$y_a - 0.085}] 2.125 [expr {$y_a + 0.085}]
rect mcon 2.395 [expr {$y_b - 0.085}] 2.565 [expr {$y_b + 0.085}]
rect m1 1.895 [expr {$y_a - 0.115}] 3.95 [expr {$y_a + 0.115}]
rect m1 0.57 [expr {$y_b - 0.115}] 2.625 [expr {$y_b + 0.115}]
via12 $x_reset $y_a
via12 $x_set $y_b
set y_h2 [expr {($h2_y + $h2_top) / 2.0}]
rect li 0.57 [expr {$y_h2 - 0.10}] 1.82 [expr {$y_h2 + 0.10}]
rect li 2.70 [expr {$y_h2 - 0.10}] 3.95 [expr {$y_h2 + 0.10}]
stack $x_set $y_h2 m2
stack $x_reset $y_h2 m2
stack 2.26 $y_h2 m2

set h1_y [expr {$h2_top + 0.90}]
set h1_top [expr {$h1_y + $precharge_p_w}]
hstrip pdiff pdc $h1_y $h1_top 0.90 {c g0.15 c g0.15 c}
hstrip pdiff pdc $h1_y $h1_top 2.45 {c g0.15 c g0.15 c}
set y_h1 [expr {($h1_y + $h1_top) / 2.0}]
rect li 0.57 [expr {$y_h1 - 0.085}] 1.13 [expr {$y_h1 + 0.085}]
rect li 3.39 [expr {$y_h1 - 0.085}] 3.95 [expr {$y_h1 + 0.085}]
stack $x_set $y_h1 m2
stack $x_reset $y_h1 m2
set y_mid [expr {$h1_y - 0.415}]
rect li 1.84 [expr {$y_mid - 0.085}] 2.01 $y_h1
rect li 1.675 [expr {$y_mid - 0.085}] 2.01 [expr {$y_mid + 0.085}]
rect li 2.51 [expr {$y_mid - 0.085}] 2.68 $y_h1
rect li 2.51 [expr {$y_mid - 0.085}] 2.845 [expr {$y_mid + 0.085}]
stack $x_mid_set $y_mid m2
stack $x_mid_reset $y_mid m2
rect mcon 1.40 [expr {$y_h1 - 0.085}] 1.57 [expr {$y_h1 + 0.085}]
rect mcon 2.95 [expr {$y_h1 - 0.085}] 3.12 [expr {$y_h1 + 0.085}]
rect m1 1.34 [expr {$y_h1 - 0.16}] 3.18 [expr {$y_h1 + 0.16}]
rect via 2.13 [expr {$y_h1 - 0.13}] 2.39 [expr {$y_h1 + 0.13}]

# sae gates joined above h1
set y_bar [expr {$h1_top + 0.35}]
foreach x {1.19 1.63 2.74 3.18} {
    rect poly $x $h1_top [expr {$x + 0.15}] [expr {$y_bar + 0.15}]
}
rect poly 1.19 [expr {$y_bar - 0.15}] 3.33 [expr {$y_bar + 0.15}]
gate_contact $x_sae $y_bar
stack $x_sae $y_bar

# n-well tap
set y_ntap [expr {$y_bar + 0.75}]
rect nsd 0.88 [expr {$y_ntap - 0.20}] 3.69 [expr {$y_ntap + 0.20}]
foreach x {1.00 1.40 1.80 2.20 2.60 3.00 3.40} {
    rect nsc $x [expr {$y_ntap - 0.085}] [expr {$x + 0.17}] [expr {$y_ntap + 0.085}]
    rect mcon $x [expr {$y_ntap - 0.085}] [expr {$x + 0.17}] [expr {$y_ntap + 0.085}]
}
rect li 0.92 [expr {$y_ntap - 0.10}] 3.65 [expr {$y_ntap + 0.10}]
rect m1 0.92 [expr {$y_ntap - 0.16}] 4.37 [expr {$y_ntap + 0.16}]
rect via 2.13 [expr {$y_ntap - 0.13}] 2.39 [expr {$y_ntap + 0.13}]
up $x_vdd $y_ntap
set nwell_top [expr {$y_ntap + 0.38}]
rect nwell 0 [expr {$quad_top + 0.34}] $width $nwell_top

# substrate taps under the cells, split around the well that holds the cells' pfets
set y_ptap [expr {$nwell_top + 0.54}]
set height [expr {$y_ptap + 0.63}]
rect nwell 1.74 $nwell_top 2.78 $height
rect psd 0.22 [expr {$y_ptap - 0.20}] 1.40 [expr {$y_ptap + 0.20}]
rect psd 3.12 [expr {$y_ptap - 0.20}] 4.30 [expr {$y_ptap + 0.20}]
foreach x {0.35 0.75 3.24 3.64 4.00} {
    rect psc $x [expr {$y_ptap - 0.085}] [expr {$x + 0.17}] [expr {$y_ptap + 0.085}]
    rect mcon $x [expr {$y_ptap - 0.085}] [expr {$x + 0.17}] [expr {$y_ptap + 0.085}]
}
rect li 0.27 [expr {$y_ptap - 0.10}] 1.00 [expr {$y_ptap + 0.10}]
rect li 3.16 [expr {$y_ptap - 0.10}] 4.255 [expr {$y_ptap + 0.10}]
rect m1 0 [expr {$y_ptap - 0.16}] $width [expr {$y_ptap + 0.16}]
rect via 0.31 [expr {$y_ptap - 0.13}] 0.57 [expr {$y_ptap + 0.13}]
rect via 3.95 [expr {$y_ptap - 0.13}] 4.21 [expr {$y_ptap + 0.13}]
rect via2 0.30 [expr {$y_ptap - 0.14}] 0.58 [expr {$y_ptap + 0.14}]
rect m2 0.26 [expr {$y_ptap - 0.225}] 0.62 [expr {$y_ptap + 0.225}]

# long tracks
track m2 $x_set [expr {$g0 + 0.14}] [expr {$y_h1 + 0.16}]
track m2 $x_reset [expr {$g0 + 0.14}] [expr {$y_h1 + 0.16}]
track m2 $x_tail [expr {$tail_y + 0.84}] [expr {$y_tail_high + 0.16}]
track m2 $x_mid_set [expr {$y_ms_low - 0.16}] [expr {$y_mid + 0.16}]

# the lnset quarters sit at the strip ends, beside the tail and the pfets, and left the
# extracted column with a 4 mV offset at tt; mid_reset's track runs on down over the tail
# to cancel it, and its length was set on that offset, not on the capacitance alone
set mid_reset_stub 2.5
track m2 $x_mid_reset [expr {$y_ms_low - 0.16 - $mid_reset_stub}] [expr {$y_mid + 0.16}]
rect m2 1.10 [expr {$y_jump - 0.16}] 1.40 $height
rect m2 3.12 [expr {$y_jump - 0.16}] 3.42 $height
rect m2 2.11 [expr {$y_h2 - 0.16}] 2.41 $height
rect m2 0.29 [expr {$y_ptap - 0.16}] 0.59 $height
rect m2 3.93 [expr {$y_ptap - 0.16}] 4.23 $height
rect m3 0.10 0.20 0.70 [expr {$y_ptap + 0.20}]
rect m3 3.82 0.20 4.42 [expr {$y_ntap + 0.20}]

# sae runs up the middle and steps over to its contacts at both ends; a track at x_sae
# lies beside blb and mid_reset only, and its kick on them shifted the offset by about 4 mV
rect m3 2.06 [expr {$sae_y - 0.20}] 2.46 [expr {$y_bar + 0.20}]
rect m3 2.06 [expr {$sae_y - 0.22}] 3.01 [expr {$sae_y + 0.22}]
rect m3 2.06 [expr {$y_bar - 0.22}] 3.01 [expr {$y_bar + 0.22}]
