v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vanalog}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=vplage}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vssa}
T {input inverter} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l4 lab=in_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l6 lab=in_b}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l8 lab=vssa}
T {second inverter drives the ramp switch and both resets} 200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l9 lab=in_b}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l12 lab=in_buf}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=MN2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l13 lab=in_b}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l14 lab=in_buf}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l16 lab=vssa}
T {reset of the ramp node, the fast edge} 400 -300 0 0 0.2 0.2 {}
T {wide so that the ramp is within 1 mV of vdda 2 ns after the clear} 400 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPR l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l17 lab=in_buf}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l20 lab=ramp}
T {slow edge, ramp discharged through the series pmos and the parallel nmos} 600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MPA l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l21 lab=vanalog}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l22 lab=ramp}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l24 lab=tail}
T {long l holds the nmos current near constant over the ramp} 800 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -150 0 0 {name=MNP l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l25 lab=vplage}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l26 lab=ramp}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l28 lab=tail}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=CR model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l29 lab=ramp}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l30 lab=vssa}
T {the tail has its own switch, so the input inverter never fights the reset pmos} 600 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MNS l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 580 100 0 0 {name=l31 lab=in_buf}
C {devices/lab_pin.sym} 620 70 0 0 {name=l32 lab=tail}
C {devices/lab_pin.sym} 620 100 0 0 {name=l33 lab=vssa}
C {devices/lab_pin.sym} 620 130 0 0 {name=l34 lab=vssa}
T {tail reset, else the series pmos recharges it from the ramp after the reset} 800 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MPT l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 780 100 0 0 {name=l35 lab=in_buf}
C {devices/lab_pin.sym} 820 70 0 0 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 820 100 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 820 130 0 0 {name=l38 lab=tail}
T {restoring inverter} 1200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l39 lab=ramp}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l42 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -50 0 0 {name=MN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l43 lab=ramp}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l44 lab=out}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l45 lab=vssa}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l46 lab=vssa}
