v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -260 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=vddd}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=vssd}
T {first inverter on vddd takes the full vdda swing at its gates} -100 -260 0 0 0.2 0.2 {}
T {hv pmos is weak at 1.08 V, so it is four times the nmos} -100 -240 0 0 0.2 0.2 {}
T {output pull-up is an nmos on the vdda-level input, in triode at vddd, because an hv} 200 -300 0 0 0.2 0.2 {}
T {inverter on vddd floats over part of its input swing and was coupled 0.18 V past the rails} 200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l2 lab=vddd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l3 lab=vddd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l4 lab=mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 70 0 0 {name=l6 lab=mid}
C {devices/lab_pin.sym} 20 100 0 0 {name=l7 lab=vssd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l8 lab=vssd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MNU l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l10 lab=vddd}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l11 lab=vssd}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l12 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MND l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 280 100 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 320 70 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 320 100 0 0 {name=l15 lab=vssd}
C {devices/lab_pin.sym} 320 130 0 0 {name=l16 lab=vssd}
T {estimated wire loads} 500 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 500 30 0 0 {name=l18 lab=vssd}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 lab=mid}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 lab=vssd}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 700 30 0 0 {name=l22 lab=vssd}
