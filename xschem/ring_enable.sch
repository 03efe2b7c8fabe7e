v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=b}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vssa}
T {a is on the nmos next to y, the faster input} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPA l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l4 lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPB l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l6 lab=vdda}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l8 lab=y}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MNA l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l10 lab=y}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l12 lab=stack}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNB l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 20 70 0 0 {name=l14 lab=stack}
C {devices/lab_pin.sym} 20 100 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 20 130 0 0 {name=l16 lab=vssa}
T {estimated wire loads} 400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 400 30 0 0 {name=l18 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l19 lab=b}
C {devices/lab_pin.sym} 500 30 0 0 {name=l20 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 600 30 0 0 {name=l22 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW4 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l23 lab=stack}
C {devices/lab_pin.sym} 700 30 0 0 {name=l24 lab=vssa}
