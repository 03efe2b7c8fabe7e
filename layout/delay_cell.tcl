drc off
snap internal
units microns
load delay_cell

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layers x y {half 0.1}} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# each device is drawn by the kit's generator, then moved so that its centre is at x y
proc mos {name type x y w l {nf 1} {source 100}} {
    global dev
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 topc 1 botc 1 \
        conn_gates 1 viagate 0 viasrc $source viadrn 100
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
    set dev($name) [list $x $y $w $l $nf]
}

proc contact_x {name k} {
    global dev
    lassign $dev($name) x y w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc gate_x {name k} {
    global dev
    lassign $dev($name) x y w l nf
    return [expr {$x + ($k - ($nf - 1) / 2.0) * ($l + 0.38)}]
}

proc pad_y {name side} {
    global dev
    lassign $dev($name) x y w
    return [expr {$y + $side * ($w / 2.0 + 0.22)}]
}

proc ring_x {name} {
    global dev
    lassign $dev($name) x y w l nf
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.51}]
}

# source on metal1 to the side of its own guard ring
proc tie {name} {
    global dev
    set y [lindex $dev($name) 1]
    rect metal1 [contact_x $name 1] [expr {$y - 0.2}] [expr {[lindex $dev($name) 0] + [ring_x $name]}] [expr {$y + 0.2}]
}

# rails stand 0.25 um off the guard rings and meet them at the ring's corners only, since
# a wide rail merged into the ring comes within 0.22 um of a long gate pad (M1.e)
proc bridge {name y1 y2} {
    global dev
    set x [lindex $dev($name) 0]
    foreach side {-1 1} {
        set rx [expr {$x + $side * [ring_x $name]}]
        rect metal1 [expr {$rx - 0.1}] $y1 [expr {$rx + 0.1}] $y2
    }
}

# the generator's gate pad is too narrow for a via without more metal1
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    via via1 $x $y
}

# gate pad via on one side, metal2 from there to y
proc gate {name k side y} {
    set gx [gate_x $name $k]
    set py [pad_y $name $side]
    gate_via $gx $py
    rect metal2 [expr {$gx - 0.1}] [expr {min($y, $py - 0.15)}] [expr {$gx + 0.1}] [expr {max($y, $py + 0.15)}]
}

# source or drain strip carried on metal2 to y
proc lane {name k y} {
    global dev
    set sx [contact_x $name $k]
    set y0 [lindex $dev($name) 1]
    rect metal2 [expr {$sx - 0.1}] [expr {min($y, $y0)}] [expr {$sx + 0.1}] [expr {max($y, $y0)}]
}

proc track {y x1 x2} {
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}


# rows: pmos guard rings share the vdda rail at the top, nmos rings the vssa rail at the bottom,
# and one metal3 track a net runs between them
set nbottom 0.8
set ptop 27.8
set height 28.6

set track_y [dict create]
set y 10.6
foreach net {out ramp steer tail sense sense_b sink in in_b in_buf} {
    dict set track_y $net $y
    set y [expr {$y + 0.6}]
}
set taps [dict create]
proc tap {net x} {
    global taps
    via via2 $x [ty $net]
    dict lappend taps $net $x
}

proc ty {net} {
    global track_y
    return [dict get $track_y $net]
}

# columns: the inverters and the steering switches stacked, then the pmos-only and
# nmos-only devices side by side; mpa and its dummy are neighbours
set x 1.7
foreach {p wp lp nfp n wn ln} {
    mp1 2 0.5 1 mn1 1 0.6
    mp2 6 0.5 1 mn2 8 0.6
    mpt 1 0.5 1 mns 8 0.6
    mp3 2 0.5 1 mn3 1 0.6
    mp4 2 0.5 1 mn4 1 0.6
    mpv2 1 0.5 1 mnk2 2 0.6
    mpv1 1 0.5 1 mnk1 2 0.6
} {
    mos $p sg13_hv_pmos $x [expr {$ptop - $wp / 2.0 - 0.59}] $wp $lp $nfp 0
    mos $n sg13_hv_nmos $x [expr {$nbottom + $wn / 2.0 + 0.59}] $wn $ln 1 [expr {[string match mnk* $n] ? 100 : 0}]
    set x [expr {$x + 2.6}]
}
foreach {p w l nf} {
    mpst 1 0.5 1
    mps 4 1 1
    mpa 8 0.5 1
    mpd 8 0.5 1
    mpr 10 0.5 4
} {
    set half [expr {$nf * ($l + 0.38) / 2.0 + 0.51}]
    set x [expr {$x - 1.0 + $half}]
    mos $p sg13_hv_pmos $x [expr {$ptop - $w / 2.0 - 0.59}] $w $l $nf 100
    set x [expr {$x + $half + 1.6}]
}
set pright [expr {$x - 1.0}]
foreach {n w l} {
    mnr 6 0.6
    mnd 2 0.6
    mnb 0.7 12
    mnp 16 26
} {
    set half [expr {($l + 0.38) / 2.0 + 0.51}]
    set x [expr {$x - 1.0 + $half}]
    mos $n sg13_hv_nmos $x [expr {$nbottom + $w / 2.0 + 0.59}] $w $l 1 [expr {$n in {mnd mnp} ? 100 : 0}]
    set x [expr {$x + $half + 1.6}]
}
set width [expr {$x - 0.6}]

# rails
rect metal1 0 [expr {$ptop + 0.33}] $pright $height
rect metal1 0 0 $width [expr {$nbottom - 0.33}]
foreach name {mp1 mp2 mpt mp3 mp4 mpv2 mpv1 mpst mps mpa mpd mpr} {
    bridge $name $ptop [expr {$ptop + 0.4}]
}
foreach name {mn1 mn2 mns mn3 mn4 mnk2 mnk1 mnr mnd mnb mnp} {
    bridge $name [expr {$nbottom - 0.4}] $nbottom
}
foreach name {mp1 mp2 mpt mp3 mp4 mpv2 mpv1 mpst mps mn1 mn2 mns mn3 mn4 mnr mnb mnp} {
    tie $name
}
foreach k {0 2 4} {
    lane mpr $k [expr {$ptop + 0.7}]
    via via1 [contact_x mpr $k] [expr {$ptop + 0.55}]
}

# stacked columns: gate and left strip straight across the channel
foreach {p n gnet dnet} {
    mp1 mn1 in in_b
    mp2 mn2 in_b in_buf
    mpt mns in_buf tail
    mp3 mn3 sense sense_b
    mp4 mn4 sense_b out
    mpv2 mnk2 sense_b sink
    mpv1 mnk1 in_buf {}
} {
    set gx [gate_x $p 0]
    gate_via $gx [pad_y $p -1]
    gate_via $gx [pad_y $n 1]
    rect metal2 [expr {$gx - 0.1}] [expr {[pad_y $n 1] - 0.15}] [expr {$gx + 0.1}] [expr {[pad_y $p -1] + 0.15}]
    tap $gnet $gx
    if {$dnet ne ""} {
        rect metal2 [expr {[contact_x $n 0] - 0.1}] [lindex $dev($n) 1] [expr {[contact_x $p 0] + 0.1}] [lindex $dev($p) 1]
        tap $dnet [expr {[contact_x $n 0] + 0.025}]
    }
}

# lanes of single strips to their tracks
proc to_track {name k net} {
    lane $name $k [expr {[ty $net] + ([lindex $::dev($name) 1] > [ty $net] ? -0.15 : 0.15)}]
    tap $net [contact_x $name $k]
}
proc gate_to_track {name side net} {
    gate $name 0 $side [expr {[ty $net] + 0.15 * $side}]
    tap $net [gate_x $name 0]
}
to_track mpv1 0 sink
to_track mpst 0 steer
gate_to_track mpst -1 in_buf
to_track mnk1 0 ramp
to_track mnk1 1 steer
to_track mnk2 1 steer
to_track mps 0 sense
gate_to_track mps -1 ramp
to_track mpa 0 tail
to_track mpa 1 ramp
to_track mpd 0 in_buf
to_track mpd 1 in_buf
gate_to_track mpr -1 in_buf
to_track mpr 1 ramp
to_track mpr 3 ramp
to_track mnr 0 sense
gate_to_track mnr 1 in_b
to_track mnd 0 ramp
to_track mnd 1 tail
gate_to_track mnd 1 out
to_track mnb 0 sense
gate_to_track mnb 1 in_buf
to_track mnp 0 sink

# ramp capacitor over mnp, bottom plate on metal5 to vssa
set cap_x [expr {$width - 9.0}]
set cap_y 14.3
set stack_x [expr {$cap_x - 12.0}]
dict lappend taps ramp $stack_x
dict lappend taps in 0.15
dict lappend taps out [expr {$width - 0.15}]

foreach net [dict keys $taps] {
    set xs [lsort -real [dict get $taps $net]]
    track [ty $net] [lindex $xs 0] [lindex $xs end]
}

box ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
magic::gencell sg13g2::cap_cmim cr w 16.0 l 16.0
select cell cr
lassign [box values] x1 y1 x2 y2
move to [expr {$cap_x - ($x2 - $x1) / 2.0}]um [expr {$cap_y - ($y2 - $y1) / 2.0}]um
select clear

# the top plate leaves on TopMetal1 for a via stack clear of the bottom plate
set yc [ty ramp]
rect metal4 [expr {$stack_x - 0.2}] [expr {$yc - 0.2}] [expr {$stack_x + 0.2}] [expr {$yc + 0.2}]
via {via3 via4} $stack_x $yc 0.15
rect metal5 [expr {$stack_x - 0.5}] [expr {$yc - 0.4}] [expr {$stack_x + 0.31}] [expr {$yc + 0.4}]
via via5 $stack_x $yc 0.31
rect metal6 [expr {$stack_x - 0.86}] [expr {$yc - 0.82}] [expr {$cap_x - 6.8}] [expr {$yc + 0.82}]

set ground_x [expr {$width - 0.4}]
set ground_y 0.24
rect metal5 [expr {$ground_x - 0.3}] 0.05 [expr {$ground_x + 0.3}] [expr {$cap_y - 8.5}]
foreach layer {metal2 metal3 metal4} {
    rect $layer [expr {$ground_x - 0.2}] [expr {$ground_y - 0.2}] [expr {$ground_x + 0.2}] [expr {$ground_y + 0.2}]
}
via {via1 via2 via3 via4} $ground_x $ground_y 0.15

# control gates leave at the top and bottom edges
gate mpa 0 1 $height
gate mpd 0 1 $height
rect metal2 [expr {[gate_x mpa 0] - 0.1}] [expr {$height - 0.4}] [expr {[gate_x mpd 0] + 0.1}] $height
gate mnp 0 -1 0

# ports, in the subcircuit's order
pin in metal3 0 [expr {[ty in] - 0.15}] 0.4 [expr {[ty in] + 0.15}]
pin out metal3 [expr {$width - 0.4}] [expr {[ty out] - 0.15}] $width [expr {[ty out] + 0.15}]
pin vanalog metal2 [expr {[gate_x mpa 0] - 0.1}] [expr {$height - 0.3}] [expr {[gate_x mpa 0] + 0.1}] $height
pin vplage metal2 [expr {[gate_x mnp 0] - 0.1}] 0 [expr {[gate_x mnp 0] + 0.1}] 0.3
pin vdda metal1 0.1 [expr {$ptop + 0.4}] 0.5 [expr {$ptop + 0.75}]
pin vssa metal1 0.1 0.05 0.5 0.4

select top cell
gds write build/layout/delay_cell.gds
quit -noprompt
