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
box values 0um 0um 0um 0um
magic::gencell sg13g2::sg13_hv_nmos xsw w 5.0 nf 6 viadrn +45 viasrc -45 {*}$fet
box values 6um 0um 6um 0um
magic::gencell sg13g2::sg13_hv_nmos xdu w 5.0 nf 3 viadrn -45 viasrc -45 {*}$fet
box values 13um 0.6um 13um 0.6um
magic::gencell sg13g2::cap_cmim xch w 10 l 10

set switch 3.0
set dummy 7.755
set pitch 0.83

# vin on the outer switch stripes
rect metal3 -2.0 0.9 5.7 2.8
foreach k {0 2 4 6} {
    set x [expr {$switch + ($k - 3) * $pitch}]
    rect via2 [expr {$x - 0.1}] 1.0 [expr {$x + 0.1}] 2.7
}

# hold on the inner switch stripes and every dummy stripe
rect metal3 1.1 3.5 11.8 5.2
foreach k {1 3 5} {
    set x [expr {$switch + ($k - 3) * $pitch}]
    rect via2 [expr {$x - 0.1}] 3.6 [expr {$x + 0.1}] 5.1
}
foreach k {0 1 2 3} {
    set x [expr {$dummy + ($k - 1.5) * $pitch}]
    rect via2 [expr {$x - 0.1}] 3.6 [expr {$x + 0.1}] 5.1
}

# hold up to the top plate
rect metal4 10.5 3.75 11.8 4.95
rect metal5 10.5 3.75 11.8 4.95
rect via3 10.65 3.85 11.65 4.85
rect via4 10.65 3.85 11.65 4.85
rect via5 10.65 3.85 11.65 4.85
rect metal6 10.33 3.53 14.5 5.17

# gate straps
rect metal1 [expr {$switch - 0.2}] 5.7 [expr {$switch + 0.2}] 6.8
rect metal1 [expr {$dummy - 0.2}] 5.7 [expr {$dummy + 0.2}] 6.8

# bottom plate down to the vssa rail
rect metal5 17.0 -1.3 20.2 1.0
foreach layer {metal2 metal3 metal4} {
    rect $layer 17.1 -1.2 20.1 -0.2
}
foreach layer {via1 via2 via3 via4} {
    rect $layer 17.2 -1.1 20.0 -0.3
}

# guard rings down to the vssa rail
foreach x {0 6.0 9.51} {
    rect metal1 [expr {$x - 0.08}] -0.1 [expr {$x + 0.08}] 1.0
}

# ports
pin vin 1 metal3 -2.0 0.9 -0.6 2.8
pin hold 2 metal3 10.0 3.5 11.8 5.2
pin phi 3 metal1 [expr {$switch - 0.5}] 6.6 [expr {$switch + 0.5}] 7.4
pin phib 4 metal1 [expr {$dummy - 0.5}] 6.6 [expr {$dummy + 0.5}] 7.4
pin vssa 5 metal1 -0.16 -1.3 20.2 -0.1

select top cell
gds write build/layout/sampler.gds
quit -noprompt
