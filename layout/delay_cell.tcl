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

# rows: pmos guard rings share the vdda rail at the top, nmos rings the vssa rail at the bottom
set ptop 12.95
set nbottom 0.8
set width 19.1
set height 13.75
set ya 5.9
set yb 6.45
set yc 7.0

foreach {name x w l nf source} {
    mp1 1.72 2 0.5 1 0
    mp2 4.32 4 0.5 1 0
    mpt 6.92 1 0.5 1 0
    mpa 9.52 4 0.5 1 100
    mpr 13.44 5 0.5 4 100
    mp3 17.36 2 0.5 1 0
} {
    mos $name sg13_hv_pmos $x [expr {$ptop - $w / 2.0 - 0.59}] $w $l $nf $source
}

# mnp is off the mp3 column: its ring must sit within 0.54 um or beyond 1.4 um of its
# neighbours, else the merged thick-oxide layers break the 0.86 um spacing rule
foreach {name x w l source} {
    mn1 1.72 1 0.6 0
    mn2 4.32 4 0.6 0
    mns 6.92 4 0.6 0
    mnp 12.96 1 4.0 100
    mn3 17.36 1 0.6 0
} {
    mos $name sg13_hv_nmos $x [expr {$nbottom + $w / 2.0 + 0.59}] $w $l 1 $source
}

# rails
rect metal1 0 [expr {$ptop + 0.33}] $width $height
rect metal1 0 0 $width [expr {$nbottom - 0.33}]
foreach name {mp1 mp2 mpt mpa mpr mp3} {
    bridge $name $ptop [expr {$ptop + 0.4}]
}
foreach name {mn1 mn2 mns mnp mn3} {
    bridge $name [expr {$nbottom - 0.4}] $nbottom
}
foreach name {mp1 mp2 mpt mp3 mn1 mn2 mns mn3} {
    tie $name
}
# mpr keeps ramp on its two inner columns, which have the least junction area
foreach k {0 2 4} {
    lane mpr $k [expr {$ptop + 0.7}]
    via via1 [contact_x mpr $k] [expr {$ptop + 0.55}]
}

# inverter columns: gates and drains straight across the channel
foreach {p n} {mp1 mn1 mp2 mn2 mpt mns mp3 mn3} {
    set gx [gate_x $p 0]
    gate_via $gx [pad_y $p -1]
    gate_via $gx [pad_y $n 1]
    rect metal2 [expr {$gx - 0.1}] [expr {[pad_y $n 1] - 0.15}] [expr {$gx + 0.1}] [expr {[pad_y $p -1] + 0.15}]
    rect metal2 [expr {[contact_x $n 0] - 0.1}] [lindex $dev($n) 1] [expr {[contact_x $p 0] + 0.1}] [lindex $dev($p) 1]
}

# in
track $yb 0.15 [gate_x mp1 0]
via via2 [gate_x mp1 0] $yb

# in_b
track $ya [contact_x mn1 0] [gate_x mp2 0]
via via2 [expr {[contact_x mn1 0] + 0.025}] $ya
via via2 [gate_x mp2 0] $ya

# in_buf
gate mpr 0 -1 [expr {$yb - 0.15}]
track $yb [contact_x mn2 0] [gate_x mpr 0]
foreach x [list [expr {[contact_x mn2 0] + 0.025}] [gate_x mpt 0] [gate_x mpr 0]] {
    via via2 $x $yb
}

# tail
lane mpa 0 [expr {$ya - 0.15}]
lane mnp 0 [expr {$ya + 0.15}]
track $ya [contact_x mns 0] [contact_x mnp 0]
foreach x [list [expr {[contact_x mns 0] + 0.025}] [contact_x mpa 0] [contact_x mnp 0]] {
    via via2 $x $ya
}

# ramp, kept to one metal3 track from the switches to the capacitor's top plate
lane mpa 1 [expr {$yc - 0.15}]
lane mpr 1 [expr {$yc - 0.15}]
lane mpr 3 [expr {$yc - 0.15}]
lane mnp 1 [expr {$yc + 0.15}]
set cap_x 13.5
set cap_y 7.2
set stack_x 7.36
track $yc $stack_x [gate_x mp3 0]
foreach x [list [contact_x mpa 1] [contact_x mpr 1] [contact_x mpr 3] [contact_x mnp 1] [gate_x mp3 0]] {
    via via2 $x $yc
}

# out
track $ya [contact_x mn3 0] [expr {$width - 0.15}]
via via2 [expr {[contact_x mn3 0] + 0.025}] $ya

# ramp capacitor over the devices, bottom plate on metal5 to vssa
box ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
magic::gencell sg13g2::cap_cmim cr w 10.0 l 10.0
select cell cr
lassign [box values] x1 y1 x2 y2
move to [expr {$cap_x - ($x2 - $x1) / 2.0}]um [expr {$cap_y - ($y2 - $y1) / 2.0}]um
select clear

# the top plate leaves on TopMetal1 for a via stack clear of the bottom plate
rect metal4 [expr {$stack_x - 0.2}] [expr {$yc - 0.2}] [expr {$stack_x + 0.2}] [expr {$yc + 0.2}]
via {via3 via4} $stack_x $yc 0.15
rect metal5 [expr {$stack_x - 0.5}] [expr {$yc - 0.4}] [expr {$stack_x + 0.31}] [expr {$yc + 0.4}]
via via5 $stack_x $yc 0.31
rect metal6 [expr {$stack_x - 0.86}] [expr {$yc - 0.82}] [expr {$cap_x - 3.8}] [expr {$yc + 0.82}]

set ground_x 18.7
set ground_y 0.24
rect metal5 [expr {$ground_x - 0.3}] 0.05 [expr {$ground_x + 0.3}] [expr {$cap_y - 5.5}]
foreach layer {metal2 metal3 metal4} {
    rect $layer [expr {$ground_x - 0.2}] [expr {$ground_y - 0.2}] [expr {$ground_x + 0.2}] [expr {$ground_y + 0.2}]
}
via {via1 via2 via3 via4} $ground_x $ground_y 0.15

# control gates leave at the top and bottom edges
gate mpa 0 1 $height
gate mnp 0 -1 0

# ports, in the subcircuit's order
pin in metal3 0 [expr {$yb - 0.15}] 0.4 [expr {$yb + 0.15}]
pin out metal3 [expr {$width - 0.4}] [expr {$ya - 0.15}] $width [expr {$ya + 0.15}]
pin vanalog metal2 [expr {[gate_x mpa 0] - 0.1}] [expr {$height - 0.3}] [expr {[gate_x mpa 0] + 0.1}] $height
pin vplage metal2 [expr {[gate_x mnp 0] - 0.1}] 0 [expr {[gate_x mnp 0] + 0.1}] 0.3
pin vdda metal1 0.1 [expr {$ptop + 0.4}] 0.5 [expr {$ptop + 0.75}]
pin vssa metal1 0.1 0.05 0.5 0.4

select top cell
gds write build/layout/delay_cell.gds
quit -noprompt
