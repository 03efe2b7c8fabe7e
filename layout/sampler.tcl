drc off
load sampler

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
}

# devices
# Only the sides of each guard ring are contacted. The gate straps leave over the
# bare top, and the bare bottom keeps the lower gate strap clear of wide metal1 (M1.e).
# Metal2 covers only the upper half of the hold stripes and the lower half of the
# vin stripes, which halves the vin to hold coupling seen in hold mode.
set fet {l 0.45 guard 1 conn_gates 1 viagate 0 gtc 0 gbc 0 full_metal 0}
set pitch 0.83
set switch_fingers 18
set dummy_fingers 9
set dummy_x [expr {1.02 + $pitch * $switch_fingers}]
set dummy_right [expr {$dummy_x + 1.02 + $pitch * $dummy_fingers}]
set shift [expr {$dummy_right - 9.51}]
set cap_x [expr {13.0 + $shift}]
box values 0um 0um 0um 0um
magic::gencell sg13g2::sg13_hv_nmos xsw w 5.0 nf $switch_fingers viadrn +45 viasrc -45 {*}$fet
box values ${dummy_x}um 0um ${dummy_x}um 0um
magic::gencell sg13g2::sg13_hv_nmos xdu w 5.0 nf $dummy_fingers viadrn -45 viasrc -45 {*}$fet
box values ${cap_x}um 0.6um ${cap_x}um 0.6um
magic::gencell sg13g2::cap_cmim xch w 13.2 l 13.2

proc strip {x0 k} {
    return [expr {$x0 + 0.51 + $k * 0.83}]
}

# vin on the even switch stripes
rect metal3 -2.0 0.9 [expr {[strip 0 $switch_fingers] + 0.21}] 2.8
for {set k 0} {$k <= $switch_fingers} {incr k 2} {
    set x [strip 0 $k]
    rect via2 [expr {$x - 0.1}] 1.0 [expr {$x + 0.1}] 2.7
}

# hold on the odd switch stripes and every dummy stripe
rect metal3 1.1 3.5 [expr {11.8 + $shift}] 5.2
for {set k 1} {$k < $switch_fingers} {incr k 2} {
    set x [strip 0 $k]
    rect via2 [expr {$x - 0.1}] 3.6 [expr {$x + 0.1}] 5.1
}
for {set k 0} {$k <= $dummy_fingers} {incr k} {
    set x [strip $dummy_x $k]
    rect via2 [expr {$x - 0.1}] 3.6 [expr {$x + 0.1}] 5.1
}

# hold up to the top plate
set x1 [expr {10.5 + $shift}]
set x2 [expr {11.8 + $shift}]
rect metal4 $x1 3.75 $x2 4.95
rect metal5 $x1 3.75 $x2 4.95
foreach layer {via3 via4 via5} {
    rect $layer [expr {$x1 + 0.15}] 3.85 [expr {$x2 - 0.15}] 4.85
}
rect metal6 [expr {10.33 + $shift}] 3.53 [expr {$cap_x + 1.5}] 5.17

# gate straps
set switch [strip 0 [expr {$switch_fingers / 2.0}]]
set dummy [strip $dummy_x [expr {$dummy_fingers / 2.0}]]
rect metal1 [expr {$switch - 0.2}] 5.7 [expr {$switch + 0.2}] 6.8
rect metal1 [expr {$dummy - 0.2}] 5.7 [expr {$dummy + 0.2}] 6.8

# bottom plate down to the vssa rail
set x1 [expr {17.0 + $shift}]
set x2 [expr {20.2 + $shift}]
rect metal5 $x1 -1.3 $x2 1.0
foreach layer {metal2 metal3 metal4} {
    rect $layer [expr {$x1 + 0.1}] -1.2 [expr {$x2 - 0.1}] -0.2
}
foreach layer {via1 via2 via3 via4} {
    rect $layer [expr {$x1 + 0.2}] -1.1 [expr {$x2 - 0.2}] -0.3
}

# guard rings down to the vssa rail
foreach x [list 0 $dummy_x $dummy_right] {
    rect metal1 [expr {$x - 0.08}] -0.1 [expr {$x + 0.08}] 1.0
}

# ports
pin vin 1 metal3 -2.0 0.9 -0.6 2.8
pin hold 2 metal3 [expr {10.0 + $shift}] 3.5 [expr {11.8 + $shift}] 5.2
pin phi 3 metal1 [expr {$switch - 0.5}] 6.6 [expr {$switch + 0.5}] 7.4
pin phib 4 metal1 [expr {$dummy - 0.5}] 6.6 [expr {$dummy + 0.5}] 7.4
pin vssa 5 metal1 -0.16 -1.3 [expr {20.2 + $shift}] -0.1

select top cell
gds write build/layout/sampler.gds
quit -noprompt
