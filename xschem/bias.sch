v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -300 -260 0 0 {name=p2 lab=nbias}
C {devices/opin.sym} -300 -220 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=vssa}
T {reference diode, 10 uA from the pin} -100 -60 0 0 0.2 0.2 {}
T {long l keeps every mirror within 5% over VDS} -100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 70 0 0 {name=l2 lab=ibias}
T {gate line filter keeps switching kickback off the mirrors} -100 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=RF l=70u w=0.5u b=0 m=1 model=rsil body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l19 lab=ibias}
C {devices/lab_pin.sym} 0 330 0 0 {name=l20 lab=nbias}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=CF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 0 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 100 330 0 0 {name=l22 lab=vssa}
C {devices/lab_pin.sym} 20 100 0 0 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 130 0 0 {name=l4 lab=vssa}
T {pbias diode at eight times the reference current to settle the followers' kick before the next trigger} 200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN1 l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {devices/lab_pin.sym} 280 100 0 0 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 320 70 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 320 100 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 320 130 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP0 l=2u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l12 lab=pbias}
T {estimated wire loads} 500 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 500 30 0 0 {name=l14 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 600 30 0 0 {name=l16 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 700 30 0 0 {name=l18 lab=vssa}
