drc off
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read build/layout/pcells.gds
load ring_core -silent

# floorplan in um
# Each stage is drawn in its own frame, with x from the block's side (0) to its centre line (W) and y
# upwards from the edge of the central channel. Stage 2 mirrors stage 1 about the centre line, and
# stages 3 and 4 mirror the top pair about the channel, so that the four stages face the channel alike.
set W 88.6
set channel 7.0
set pitch_x 5.8
set pitch_y 6.21
set near 1.6
set far 3.0
set cap_side 10.6
set load_width 12.0
set load_length 11.76
set tail_res_width 16.0
set signals {s1p s2p s3p s4p s1n s2n s3n s4n}

# pair rows, main, interp, interp, main from the channel outwards
# The second and fourth rows are turned by 180 degrees, so that neighbouring rows face each other with
# their collectors or with their bases and share the buses between them. Facing rows overlap by one
# substrate ring (0.5 um), which gives 6.66 um between collectors and 5.76 um between bases.
set y_main1 4.2
set y_interp1 [expr {$y_main1 + 6.66}]
set y_interp2 [expr {$y_interp1 + 5.76}]
set y_main2 [expr {$y_interp2 + 6.66}]

set y_load [expr {$y_main2 + 4.52}]
set y_tail [expr {$y_load + $load_length + 4.34}]
set y_rails [expr {$y_tail + 3 * $pitch_y + 4.47}]

proc column {i} { expr {8.7 + $::pitch_x * $i} }
proc boundary {i} { expr {[column $i] + $::pitch_x / 2} }

proc to_block {x y} {
    list [expr {$::sx * ($x - $::W)}] [expr {$::sy * ($y + $::channel)}]
}

proc um {value} { format %.3f $value }

proc draw {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc rect {layer x1 y1 x2 y2} {
    lassign [to_block $x1 $y1] a b
    lassign [to_block $x2 $y2] c d
    draw $layer $a $b $c $d
}

proc hline {layer x1 x2 y {width 0.3}} { rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}] }
proc vline {layer x y1 y2 {width 0.3}} { rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2 }

# one cut and its landing pads, from metal a up to metal b
proc stack {x y a b {half 0.1}} {
    for {set level $a} {$level < $b} {incr level} {
        if {$level > $a} { rect m$level [expr {$x - $half - 0.22}] [expr {$y - 0.12}] [expr {$x + $half + 0.22}] [expr {$y + 0.12}] }
        rect via$level [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]
    }
}

# flip -1 turns the cell by 180 degrees within the frame
proc place {cell x y {flip 1}} {
    lassign [to_block $x $y] a b
    set turn [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} [expr {$::sx * $flip}],[expr {$::sy * $flip}]]
    box values [um $a] [um $b] [um $a] [um $b]
    getcell $cell $turn child 0 0 parent [um $a] [um $b]
}

# npn13G2 terminals: collector strip at y+1.13, base strip at y-1.14, emitter pad on metal2 at y
# (mirrored in y for a turned device, whose collector and base taps swap sides in x)
proc collector {x y bus {flip 1}} {
    set x [expr {$x - $flip * 0.75}]
    stack $x [expr {$y + $flip * 1.13}] 1 3
    vline m3 $x [expr {$y + $flip * 0.98}] [expr {$bus + $flip * 0.15}]
    stack $x $bus 3 4
}

proc base {x y bus {flip 1}} {
    set x [expr {$x + $flip * 0.75}]
    stack $x [expr {$y - $flip * 1.14}] 1 3
    vline m3 $x [expr {$y - $flip * 0.99}] [expr {$bus - $flip * 0.15}]
    stack $x $bus 3 4
}

proc emitter {x y bus} {
    stack $x $y 2 3
    vline m3 $x [expr {$y - 0.15}] [expr {$bus + 0.15}]
    stack $x $bus 3 4
}

# dummy with its terminals and the substrate under its outer ring tied to a vss rail at x_rail
proc dummy {x y side x_rail {flip 1}} {
    place npn13G2 $x $y $flip
    set ring [expr {$x + $side * 2.9}]
    rect psc [expr {$ring - 0.18}] [expr {$y - $flip * 1.26}] [expr {$ring + 0.18}] [expr {$y + $flip * 1.25}]
    rect m1 $ring [expr {$y + $flip * 1.01}] $x [expr {$y + $flip * 1.25}]
    rect m1 $ring [expr {$y - $flip * 1.26}] $x [expr {$y - $flip * 1.02}]
    hline m1 [expr {$x_rail + $side * 0.4}] $x $y 0.6
    stack $x_rail $y 1 3 0.3
}

# twelve active devices between two dummies, emitters joined on metal2
# buses gives each side's collector and base bus
proc pair_row {y flip buses} {
    dummy [column 0] $y -1 4.3 $flip
    dummy [column 13] $y 1 [expr {$::W + 0.3}] $flip
    foreach side {A B B A A B B A A B B A} i {1 2 3 4 5 6 7 8 9 10 11 12} {
        set x [column $i]
        lassign [dict get $buses $side] up down
        place npn13G2 $x $y $flip
        collector $x $y $up $flip
        base $x $y $down $flip
    }
    rect m2 [expr {[column 1] - 0.925}] [expr {$y - $flip * 0.785}] [expr {[column 12] + 0.925}] [expr {$y + $flip * 0.77}]
}

# tails of the main (M) and interpolating (I) pairs, eight emitters a row
proc tail_row {y pattern x_vss x_rm x_ri} {
    dummy [column 0] $y -1 4.3
    dummy [column 9] $y 1 $x_vss
    foreach kind $pattern i {1 2 3 4 5 6 7 8} {
        set x [column $i]
        place npn13G2 $x $y
        set main [expr {$kind eq "M"}]
        collector $x $y [expr {$y + ($main ? 1.6 : 2.2)}]
        emitter $x $y [expr {$y + ($main ? 2.8 : 3.4)}]
        base $x $y [expr {$y - ($main ? 1.6 : 2.2)}]
    }
    set start [expr {[column 1] - 1.3}]
    foreach offset {1.6 2.2} {
        hline m4 $start [expr {[boundary 8] + 0.3}] [expr {$y + $offset}]
    }
    hline m4 $start [expr {$x_rm + 0.3}] [expr {$y + 2.8}]
    hline m4 $start [expr {$x_ri + 0.3}] [expr {$y + 3.4}]
    hline m4 1.3 [expr {[column 8] + 1.3}] [expr {$y - 1.6}]
    stack 1.55 [expr {$y - 1.6}] 3 4
    hline m4 0.3 [expr {[column 8] + 1.3}] [expr {$y - 2.2}]
    stack 0.55 [expr {$y - 2.2}] 3 4
}

proc stage {main_a main_b interp_a interp_b out_p out_n slot} {
    global near far y_main1 y_interp1 y_interp2 y_main2 y_load y_tail y_rails pitch_y cap_side load_width load_length tail_res_width

    # buses of the pair rows
    # Rows that face each other share their collector or base buses. Each bus lies near one row and
    # far from the other, and the two main rows take their base buses at opposite distances, so that
    # every net has as many near taps as far ones and p and n see the same wiring.
    set main_a_buses [list [expr {$y_main1 - $near}] [expr {$y_main2 + $far}]]
    set main_b_buses [list [expr {$y_main1 - $far}] [expr {$y_main2 + $near}]]
    set interp_a_buses [list [expr {$y_interp1 + $near}]]
    set interp_b_buses [list [expr {$y_interp2 - $near}]]
    set out_n_buses [list [expr {$y_main1 + $near}] [expr {$y_main2 - $near}]]
    set out_p_buses [list [expr {$y_interp1 - $near}] [expr {$y_interp2 + $near}]]
    lassign $out_n_buses collector_a1 collector_a2
    lassign $out_p_buses collector_b1 collector_b2
    lassign $main_a_buses base_a1 base_a2
    lassign $main_b_buses base_b1 base_b2

    # pairs
    # The A inputs lead the B inputs by 180 degrees in every stage, the crossing included.
    pair_row $y_main1 1 [dict create A [list $collector_a1 $base_a1] B [list $collector_b1 $base_b1]]
    pair_row $y_interp1 -1 [dict create A [list $collector_a1 {*}$interp_a_buses] B [list $collector_b1 {*}$interp_b_buses]]
    pair_row $y_interp2 1 [dict create A [list $collector_a2 {*}$interp_a_buses] B [list $collector_b2 {*}$interp_b_buses]]
    pair_row $y_main2 -1 [dict create A [list $collector_a2 $base_a2] B [list $collector_b2 $base_b2]]
    foreach bus [concat $main_a_buses $main_b_buses $interp_a_buses $interp_b_buses $out_n_buses $out_p_buses] {
        hline m4 [expr {[column 1] - 1.3}] [expr {$::W - 0.5}] $bus
    }

    # loads and the differential capacitor
    # Every link from this band to the outer collector buses runs down to the lower of the two, so that
    # the p and n links have the same length whichever bus they tap.
    set lowest [expr {min($collector_a2, $collector_b2) - 0.15}]
    set cap_x [expr {[boundary 2] + 1.16}]
    set plate [expr {$y_load + 1.0}]
    set load_n 9.0
    set load_p [expr {$cap_x + $cap_side + 1.4}]
    place cmim_load $cap_x $plate
    foreach x_load [list $load_n $load_p] x [list [boundary 1] [boundary 5]] bus [list $collector_a2 $collector_b2] {
        place rppd_load $x_load $y_load
        stack $x [expr {$y_load - 0.28}] 1 3
        vline m3 $x [expr {$y_load - 0.13}] $lowest
        stack $x $bus 3 4
    }
    set supply [expr {$y_load + $load_length + 0.28}]
    hline m1 [expr {$load_n + 0.02}] [expr {$load_p + $load_width - 0.02}] $supply
    stack [expr {$load_n + 1.0}] $supply 1 4 0.6
    hline m4 2.3 [expr {$load_n + 1.7}] $supply 0.5
    stack 2.8 $supply 3 4 0.3
    set bottom_x [boundary 3]
    stack $bottom_x [expr {$plate - 0.3}] 3 5
    vline m3 $bottom_x [expr {$plate - 0.15}] $lowest
    stack $bottom_x $collector_a2 3 4

    # the top plate reaches the p output through its own TopMetal1 tab, clear of the bottom plate
    # The PCell insets its TopMetal1 by up to 0.57 um, depending on how its vias fit the plate. The tab
    # runs 2.3 um onto the capacitor to keep the jog it leaves there at least 1.64 um wide (TM1.a).
    set top_x [boundary 2]
    rect m6 [expr {$cap_x - 1.79}] [expr {$plate - 0.05}] [expr {$cap_x + 2.3}] [expr {$plate + 1.59}]
    rect via5 [expr {$top_x - 0.31}] [expr {$plate + 0.46}] [expr {$top_x + 0.31}] [expr {$plate + 1.08}]
    stack $top_x [expr {$plate + 0.77}] 3 5
    vline m3 $top_x [expr {$plate + 0.92}] $lowest
    stack $top_x $collector_b2 3 4

    # tails, four rows in common centroid
    set x_vss [expr {[column 9] + 4.3}]
    set x_rm [expr {$x_vss + 1.2}]
    set x_ri [expr {$x_rm + 1.2}]
    set tails {}
    foreach r {0 1 2 3} pattern {{M I I M M I I M} {I M M I I M M I} {M I I M M I I M} {I M M I I M M I}} {
        set y [expr {$y_tail + $r * $pitch_y}]
        lappend tails $y
        tail_row $y $pattern $x_vss $x_rm $x_ri
    }
    set y_last [lindex $tails end]
    vline m3 $x_vss [expr {$y_tail - 0.3}] [expr {$y_rails + 2.65}]
    rect via3 [expr {$x_vss - 0.2}] [expr {$y_rails + 2.3}] [expr {$x_vss + 0.2}] [expr {$y_rails + 2.5}]
    foreach x [list $x_rm $x_ri] offset {2.8 3.4} {
        vline m3 $x [expr {$y_tail + $offset - 0.15}] [expr {$y_last + $offset + 0.15}]
        foreach y $tails { stack $x [expr {$y + $offset}] 3 4 }
    }

    # emitter resistors, RT below RTM and RTI, joined on metal1 at their right
    set x_res [expr {$x_ri + 1.9}]
    set right [expr {$x_res + $tail_res_width}]
    set y_shared [expr {$y_tail - 2.7}]
    set y_main_res [expr {$y_shared + 6.57}]
    set y_interp_res [expr {$y_main_res + 8.72}]
    place rppd_shared $x_res $y_shared
    place rppd_tail $x_res $y_main_res
    place rppd_tail $x_res $y_interp_res
    rect m1 [expr {$x_res + 0.02}] [expr {$y_shared + 4.48}] [expr {$right + 0.8}] [expr {$y_main_res - 0.13}]
    rect m1 [expr {$right + 0.3}] [expr {$y_shared + 4.48}] [expr {$right + 0.8}] [expr {$y_interp_res - 0.13}]
    rect m1 [expr {$right - 1.0}] [expr {$y_interp_res - 0.43}] [expr {$right + 0.8}] [expr {$y_interp_res - 0.13}]
    hline m1 [expr {$right - 1.0}] [expr {$::W + 0.7}] [expr {$y_shared - 0.28}]
    rect m1 [expr {$::W - 0.2}] [expr {$y_shared - 0.58}] [expr {$::W + 0.7}] [expr {$y_shared + 0.02}]
    stack [expr {$::W + 0.3}] [expr {$y_shared - 0.28}] 1 3 0.3
    foreach x [list $x_rm $x_ri] y [list $y_main_res $y_interp_res] {
        set head [expr {$y + 6.78}]
        hline m1 [expr {$x - 0.2}] [expr {$x_res + 0.5}] $head
        stack $x $head 1 3
    }

    # emitter nodes of the pairs up to the tail collectors
    foreach x [list [boundary 7] [boundary 8]] rows [list [list $y_main1 $y_main2] [list $y_interp1 $y_interp2]] offset {1.6 2.2} {
        vline m3 $x [expr {[lindex $rows 0] - 0.15}] [expr {$y_last + $offset + 0.15}]
        foreach y $rows { stack $x $y 2 3 }
        foreach y $tails { stack $x [expr {$y + $offset}] 3 4 }
    }

    # trunks on metal5 down through the channel, each crossing all of it whichever track it meets
    # The p and n trunks of each kind reach the same height, past the last bus of either.
    set bottom [expr {-$::channel - 5.75}]
    set main_top [expr {max([lindex $main_a_buses 1], [lindex $main_b_buses 1]) + 0.15}]
    set interp_top [expr {max($interp_a_buses, $interp_b_buses) + 0.15}]
    set out_top [expr {max($collector_a2, $collector_b2) + 0.15}]
    foreach net [list $interp_a $main_a $out_p $interp_b $main_b $out_n] j {0 1 2 3 4 5} \
            buses [list $interp_a_buses $main_a_buses $out_p_buses $interp_b_buses $main_b_buses $out_n_buses] \
            top [list $interp_top $main_top $out_top $interp_top $main_top $out_top] {
        set x [expr {$::W - 1.5 - 1.2 * ($j + $slot)}]
        vline m5 $x $bottom $top
        foreach bus $buses { stack $x $bus 4 5 }
        stack $x [expr {$::sy * [track $net] - $::channel}] 4 5
    }
}

proc track {net} { expr {0.7 * (7 - 2 * [lsearch $::signals $net])} }

# the four stages, with the crossing of the ring at the main inputs of stage 1
foreach k {1 2 3 4} sx {1 -1 -1 1} sy {1 1 -1 -1} slot {0 0 7 7} \
        inputs {{s4n s4p s3n s3p} {s1p s1n s4n s4p} {s2p s2n s1p s1n} {s3p s3n s2p s2n}} {
    stage {*}$inputs s${k}p s${k}n $slot
}

# the eight outputs in the channel, between vss shields
set sx 1
set sy 1
for {set i 0} {$i <= 16} {incr i} {
    set y [expr {0.7 * (8 - $i)}]
    draw m4 -16.3 [expr {$y - 0.15}] 16.3 [expr {$y + 0.15}]
    if {$i % 2 == 0} {
        draw via3 -0.3 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
    } else {
        set net [lindex $signals [expr {$i / 2}]]
        box values -4 [um $y] -4 [um $y]
        label $net c m4
    }
}

# supply and bias rails round the block
set top [expr {$y_rails + 2.65 + $channel}]
draw m3 -0.5 -$top 0.5 $top
foreach side {-1 1} {
    foreach x1 {0.3 1.3 2.3 3.8} x2 {0.8 1.8 3.3 4.8} {
        draw m3 [expr {$side * ($W - $x1)}] -$top [expr {$side * ($W - $x2)}] $top
    }
}
foreach net {vb_interp vb_main vcc vss} offset {0 0.8 1.6 2.4} x {0.55 1.55 2.8 4.3} {
    set y [expr {$y_rails + $offset}]
    foreach level {-1 1} {
        set y_rail [expr {$level * ($y + $channel)}]
        draw m4 [expr {0.3 - $W}] [expr {$y_rail - 0.25}] [expr {$W - 0.3}] [expr {$y_rail + 0.25}]
        foreach side {-1 1} {
            set x_rail [expr {$side * ($W - $x)}]
            draw via3 [expr {$x_rail - 0.2}] [expr {$y_rail - 0.1}] [expr {$x_rail + 0.2}] [expr {$y_rail + 0.1}]
        }
        if {$net eq "vss"} { draw via3 -0.3 [expr {$y_rail - 0.1}] 0.3 [expr {$y_rail + 0.1}] }
    }
    box values -20 [um [expr {$y + $channel}]] -20 [um [expr {$y + $channel}]]
    label $net c m4
}

file mkdir build/layout
gds write build/layout/ring_core.gds
quit -noprompt
