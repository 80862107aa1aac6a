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
set W 53.8
set channel 7.0
set pitch_x 5.8
set pitch_y 6.21
set y_main 4.2
set y_interp [expr {$y_main + 8.41}]
set y_load 17.4
set load_length 11.76
set cap_side 3.4
set y_tail1 [expr {$y_load + $load_length + 4.34}]
set y_tail2 [expr {$y_tail1 + $pitch_y}]
set y_tail_res [expr {$y_tail2 + 4.79}]
set y_rails [expr {$y_tail_res + 7.9}]
set signals {s1p s2p s3p s4p s1n s2n s3n s4n}

proc column {i} { expr {8.7 + $::pitch_x * $i} }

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

proc place {cell x y} {
    lassign [to_block $x $y] a b
    set turn [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} $::sx,$::sy]
    box values [um $a] [um $b] [um $a] [um $b]
    getcell $cell $turn child 0 0 parent [um $a] [um $b]
}

# npn13G2 terminals: collector strip at y+1.13, base strip at y-1.14, emitter pad on metal2 at y
proc collector {x y bus} {
    stack [expr {$x - 0.75}] [expr {$y + 1.13}] 1 3
    vline m3 [expr {$x - 0.75}] [expr {$y + 0.98}] [expr {$bus + 0.15}]
    stack [expr {$x - 0.75}] $bus 3 4
}

proc base {x y bus} {
    stack [expr {$x + 0.75}] [expr {$y - 1.14}] 1 3
    vline m3 [expr {$x + 0.75}] [expr {$y - 0.99}] [expr {$bus - 0.15}]
    stack [expr {$x + 0.75}] $bus 3 4
}

proc emitter {x y bus} {
    stack $x $y 2 3
    vline m3 $x [expr {$y - 0.15}] [expr {$bus + 0.15}]
    stack $x $bus 3 4
}

# dummy with its terminals and the substrate under its outer ring tied to a vss rail at x_rail
proc dummy {x y side x_rail} {
    place npn13G2 $x $y
    set ring [expr {$x + $side * 2.9}]
    rect psc [expr {$ring - 0.18}] [expr {$y - 1.26}] [expr {$ring + 0.18}] [expr {$y + 1.25}]
    rect m1 $ring [expr {$y + 1.01}] $x [expr {$y + 1.25}]
    rect m1 $ring [expr {$y - 1.26}] $x [expr {$y - 1.02}]
    hline m1 [expr {$x_rail + $side * 0.4}] $x $y 0.6
    stack $x_rail $y 1 3 0.3
}

# six active devices between two dummies, emitters joined on metal2
# buses lie near (1.6 um) or far (3.0 um) from the row, and offsets gives each side's collector and base bus
proc pair_row {y pattern offsets} {
    dummy [column 0] $y -1 4.3
    dummy [column 7] $y 1 [expr {$::W + 0.3}]
    foreach side $pattern i {1 2 3 4 5 6} {
        set x [column $i]
        lassign [dict get $offsets $side] up down
        place npn13G2 $x $y
        collector $x $y [expr {$y + $up}]
        base $x $y [expr {$y - $down}]
    }
    rect m2 [expr {[column 1] - 0.925}] [expr {$y - 0.785}] [expr {[column 6] + 0.925}] [expr {$y + 0.77}]
    foreach offset {1.6 3.0 -1.6 -3.0} {
        hline m4 13.4 [expr {$::W - 0.5}] [expr {$y + $offset}]
    }
}

# tails of the main (M) and interpolating (I) pairs, four emitters each over two rows
proc tail_row {y pattern} {
    dummy [column 1] $y -1 4.3
    dummy [column 6] $y 1 [expr {$::W + 0.3}]
    foreach kind $pattern i {2 3 4 5} {
        set x [column $i]
        place npn13G2 $x $y
        set main [expr {$kind eq "M"}]
        collector $x $y [expr {$y + ($main ? 1.6 : 2.2)}]
        emitter $x $y [expr {$y + ($main ? 2.8 : 3.4)}]
        base $x $y [expr {$y - ($main ? 1.6 : 2.2)}]
    }
    foreach offset {1.6 2.2 2.8 3.4} {
        hline m4 11.9 39.8 [expr {$y + $offset}]
    }
    hline m4 1.3 39.8 [expr {$y - 1.6}]
    stack 1.55 [expr {$y - 1.6}] 3 4
    hline m4 0.3 39.8 [expr {$y - 2.2}]
    stack 0.55 [expr {$y - 2.2}] 3 4
}

proc stage {main_a main_b interp_a interp_b out_p out_n slot} {
    global y_main y_interp y_load load_length y_tail1 y_tail2 y_tail_res cap_side

    # pairs
    # The A inputs lead the B inputs by 180 degrees in every stage, the crossing included. Each side's
    # nets take the near bus in one row and the far bus in the other, so that p and n see the same wiring.
    set near 1.6
    set far 3.0
    pair_row $y_main {A B B A A B} [dict create A [list $far $near] B [list $near $far]]
    pair_row $y_interp {A B B A A B} [dict create A [list $near $far] B [list $far $near]]

    # loads and the differential capacitor
    place rppd_load 34.6 $y_load
    set cap_x 40.8
    set plate [expr {$y_load + 1.0}]
    place cmim_load $cap_x $plate
    place rppd_load 48.4 $y_load
    set supply [expr {$y_load + $load_length + 0.28}]
    hline m1 31.6 51.38 $supply
    stack 32.4 $supply 1 4 0.6
    hline m4 2.3 33.1 $supply 0.5
    stack 2.8 $supply 3 4 0.3
    foreach x {35.6 50.4} bus [list [expr {$y_interp + $far}] [expr {$y_interp + $near}]] {
        stack $x [expr {$y_load - 0.28}] 1 3
        vline m3 $x [expr {$y_load - 0.13}] [expr {$bus - 0.15}]
        stack $x $bus 3 4
    }
    set bottom_x [expr {$cap_x + $cap_side - 0.6}]
    stack $bottom_x [expr {$plate - 0.3}] 3 5
    vline m3 $bottom_x [expr {$plate - 0.15}] [expr {$y_interp + $near - 0.15}]
    stack $bottom_x [expr {$y_interp + $near}] 3 4

    # the top plate reaches the p output through its own TopMetal1 tab, clear of the bottom plate
    # The PCell insets its TopMetal1 by up to 0.57 um, depending on how its vias fit the plate. The tab
    # runs 2.3 um onto the capacitor to keep the jog it leaves there at least 1.64 um wide (TM1.a).
    rect m6 39.01 [expr {$plate - 0.05}] [expr {$cap_x + 2.3}] [expr {$plate + 1.59}]
    rect via5 39.33 [expr {$plate + 0.46}] 39.95 [expr {$plate + 1.08}]
    stack 39.64 [expr {$plate + 0.77}] 3 5
    vline m3 39.64 [expr {$plate + 0.92}] [expr {$y_interp + $far - 0.15}]
    stack 39.64 [expr {$y_interp + $far}] 3 4

    # tails and their emitter resistors
    tail_row $y_tail1 {M I I M}
    tail_row $y_tail2 {I M M I}
    place rppd_shared 5.6 [expr {$y_tail_res + 2.15}]
    place rppd_tail 10.6 $y_tail_res
    place rppd_tail 15.6 $y_tail_res
    hline m1 5.62 19.58 [expr {$y_tail_res + 6.78}]
    hline m1 3.9 9.58 [expr {$y_tail_res + 1.87}]
    stack 4.3 [expr {$y_tail_res + 1.87}] 1 3 0.3
    foreach x {12.15 16.15} offset {2.8 3.4} {
        stack $x [expr {$y_tail_res - 0.28}] 1 3
        vline m3 $x [expr {$y_tail1 + $offset - 0.15}] [expr {$y_tail_res - 0.13}]
        stack $x [expr {$y_tail1 + $offset}] 3 4
        stack $x [expr {$y_tail2 + $offset}] 3 4
    }

    # emitter nodes of the pairs up to the tail collectors
    foreach x {23.2 17.4} y [list $y_main $y_interp] offset {1.6 2.2} {
        stack $x $y 2 3
        vline m3 $x [expr {$y - 0.15}] [expr {$y_tail2 + $offset + 0.15}]
        stack $x [expr {$y_tail1 + $offset}] 3 4
        stack $x [expr {$y_tail2 + $offset}] 3 4
    }

    # trunks on metal5 down through the channel, each crossing all of it whichever track it meets
    set bottom [expr {-$::channel - 5.75}]
    foreach net [list $interp_a $main_a $out_p $interp_b $main_b $out_n] j {0 1 2 3 4 5} \
            buses [list [expr {$y_interp - $far}] [expr {$y_main - $near}] [list [expr {$y_main + $near}] [expr {$y_interp + $far}]] \
                        [expr {$y_interp - $near}] [expr {$y_main - $far}] [list [expr {$y_main + $far}] [expr {$y_interp + $near}]]] \
            top [list [expr {$y_interp - 1.45}] [expr {$y_main - 1.45}] [expr {$y_interp + $far + 0.15}] \
                      [expr {$y_interp - 1.45}] [expr {$y_main - 1.45}] [expr {$y_interp + $far + 0.15}]] {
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
