load follower_pair -silent

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# gate contacts at both ends: with one end open the implant misses the gate by 0.18 um (pSD.i1)
proc device {name x y nf w l} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::sg13_hv_pmos $name w $w l $l nf $nf guard 1 topc 1 botc 1
}

# one via2 per strip, on the strap of its net
proc strip_via {x0 pitch strips y1 y2} {
    foreach k $strips {
        set c [expr {$x0 + 0.51 + $pitch * $k}]
        rect via2 [expr {$c - 0.15}] $y1 [expr {$c + 0.15}] $y2
    }
}

proc riser {x y1 y2 straps} {
    rect metal4 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    foreach {s1 s2} $straps {
        rect via3 [expr {$x - 0.4}] $s1 [expr {$x + 0.4}] $s2
    }
}

# placement
set mirror_length 2.1
set mirror_pitch [expr {$mirror_length + 0.38}]
set mirror_fingers 28
set units 12
set follower_pitch 0.88
set row1 14.6
set row2 20.58
set main_a 14.5
set replica 22.38
set main_b 32.02

# current sources, two rows of 2-finger units, common centroid, dummy units at the ends
device xcs1 0 $row1 $mirror_fingers 4.0 $mirror_length
device xcs2 0 $row2 $mirror_fingers 4.0 $mirror_length
set order1 {main replica replica main main replica replica main main replica replica main}
set order2 {replica main main replica replica main main replica replica main main replica}

# followers, one well each: main halves either side of the replica
device xfm1 $main_a 0 4 10.0 0.5
device xfr $replica 0 6 10.0 0.5
device xfm2 $main_b 0 4 10.0 0.5

# current source strips
set supply_strips [list 1 [expr {$mirror_fingers - 1}]]
for {set k 0} {$k <= $mirror_fingers} {incr k 2} { lappend supply_strips $k }
foreach row {1 2} order [list $order1 $order2] {
    set strips(main$row) {}
    set strips(replica$row) {}
    for {set u 1} {$u <= $units} {incr u} {
        lappend strips([lindex $order [expr {$u - 1}]]$row) [expr {2 * $u + 1}]
    }
}

# end strips and dummy gates to the guard rings
set mirror_right [expr {0.66 + $mirror_pitch * $mirror_fingers}]
foreach y [list $row1 $row2] {
    rect metal1 0 [expr {$y + 0.66}] 0.4 [expr {$y + 4.52}]
    rect metal1 [expr {$mirror_right - 0.04}] [expr {$y + 0.66}] [expr {$mirror_right + 0.32}] [expr {$y + 4.52}]
    foreach k [list 0 1 [expr {$mirror_fingers - 2}] [expr {$mirror_fingers - 1}]] {
        set x [expr {0.76 + $mirror_pitch * $k}]
        rect metal1 $x $y [expr {$x + $mirror_length - 0.12}] [expr {$y + 0.475}]
        rect metal1 $x [expr {$y + 4.705}] [expr {$x + $mirror_length - 0.12}] [expr {$y + 5.2}]
    }
}

# pbias plate over the facing gate pads of both rows
pin pbias metal2 [expr {0.81 + 2 * $mirror_pitch}] [expr {$row1 + 4.8}] [expr {$mirror_length + 0.59 + ($mirror_fingers - 3) * $mirror_pitch}] [expr {$row2 + 0.38}]

# current source straps
set mirror_left 0.36
foreach {net y1 y2} [list vdda 0.8 1.4 main 1.9 2.5 replica 3.0 3.6] {
    set row1_strap($net) [list [expr {$row1 + $y1}] [expr {$row1 + $y2}]]
}
foreach {net y1 y2} [list replica 1.6 2.2 main 2.7 3.3 vdda 3.8 4.4] {
    set row2_strap($net) [list [expr {$row2 + $y1}] [expr {$row2 + $y2}]]
}
foreach net {vdda main replica} {
    foreach row {1 2} {
        lassign [set row${row}_strap($net)] y1 y2
        rect metal3 $mirror_left $y1 $mirror_right $y2
        if {$net eq "vdda"} {
            strip_via 0 $mirror_pitch $supply_strips $y1 $y2
        } else {
            strip_via 0 $mirror_pitch $strips($net$row) $y1 $y2
        }
    }
}
lassign $row1_strap(vdda) y1 y2
pin vdda metal3 $mirror_left $y1 [expr {$mirror_left + 2.0}] $y2

# follower strips: sources and outer dummy strips on the well, drains to vssa
set follower_strap(vssa) {2.0 2.8}
set follower_strap(main) {4.6 5.4}
set follower_strap(replica) {7.2 8.0}
set follower_left [expr {$main_a + 0.36}]
set follower_right [expr {$main_b + 0.66 + $follower_pitch * 4}]
foreach net {vssa main replica} {
    rect metal3 $follower_left [lindex $follower_strap($net) 0] $follower_right [lindex $follower_strap($net) 1]
}
foreach {x0 nf net} [list $main_a 4 main $replica 6 replica $main_b 4 main] {
    set sources [list 0 $nf]
    set drains {}
    for {set k 1} {$k < $nf} {incr k} {
        if {$k % 2} { lappend sources $k } else { lappend drains $k }
    }
    set x1 [expr {$x0 + 0.66 + $follower_pitch * $nf}]
    rect metal1 $x0 0.66 [expr {$x0 + 0.4}] 10.52
    rect metal1 [expr {$x1 - 0.04}] 0.66 [expr {$x1 + 0.32}] 10.52
    strip_via $x0 $follower_pitch $sources {*}$follower_strap($net)
    strip_via $x0 $follower_pitch $drains {*}$follower_strap(vssa)

    # dummy gates to the well
    foreach k [list 0 [expr {$nf - 1}]] {
        set x [expr {$x0 + 0.735 + $follower_pitch * $k}]
        rect metal1 $x 0 [expr {$x + 0.43}] 0.475
        rect metal2 [expr {$x + 0.075}] -0.3 [expr {$x + 0.355}] 0.515
        rect metal1 $x 10.705 [expr {$x + 0.43}] 11.2
        rect metal2 [expr {$x + 0.075}] 10.665 [expr {$x + 0.355}] 11.5
    }

    # gate bars, kept 0.24 clear of the strips' metal2
    set gate_left [expr {$x0 + 0.735 + $follower_pitch}]
    set gate_right [expr {$x0 + 1.165 + $follower_pitch * ($nf - 2)}]
    rect metal1 $gate_left 0.265 $gate_right 0.475
    rect metal1 $gate_left 10.705 $gate_right 10.915
    rect metal2 [expr {$gate_left + 0.075}] 10.8 [expr {$gate_right - 0.075}] 11.2
    if {$net eq "main"} {
        rect metal2 [expr {$gate_left + 0.075}] -2.6 [expr {$gate_right - 0.075}] 0.38
        set c [expr {($gate_left + $gate_right) / 2.0}]
        rect via2 [expr {$c - 0.4}] -2.6 [expr {$c + 0.4}] -2.0
    } else {
        rect metal2 [expr {$gate_left + 0.075}] -3.6 [expr {$gate_right - 0.075}] 0.38
        pin hold_ref metal2 [expr {$gate_left + 0.075}] -3.6 [expr {$gate_right - 0.075}] -3.0
    }
}
pin hold_main metal3 [expr {$main_a + 1.6}] -2.6 [expr {$main_b + 4.7}] -2.0
lassign $follower_strap(vssa) y1 y2
pin vssa metal3 $follower_left $y1 [expr {$follower_left + 2.0}] $y2
lassign $follower_strap(main) y1 y2
pin out_main metal3 [expr {$follower_right - 2.0}] $y1 $follower_right $y2
lassign $follower_strap(replica) y1 y2
pin out_ref metal3 [expr {$follower_right - 2.0}] $y1 $follower_right $y2

# metal4 risers join the follower straps to the current source straps
foreach x [list [expr {$main_a + 3.15}] [expr {$main_b + 3.15}]] {
    riser $x [lindex $follower_strap(main) 0] [lindex $row2_strap(main) 1] [concat $follower_strap(main) $row1_strap(main) $row2_strap(main)]
}
riser [expr {$replica + 4.91}] [lindex $follower_strap(replica) 0] [lindex $row2_strap(replica) 1] [concat $follower_strap(replica) $row1_strap(replica) $row2_strap(replica)]
foreach x [list 2.0 [expr {$mirror_right - 1.6}]] {
    riser $x [lindex $row1_strap(vdda) 0] [lindex $row2_strap(vdda) 1] [concat $row1_strap(vdda) $row2_strap(vdda)]
}

select top cell
gds write build/layout/follower_pair.gds
quit -noprompt
