v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vssa}
T {input pair and mirror load} 0 -140 0 0 0.2 0.2 {}
T {short l keeps the input capacitance, and so the pole at inn, low} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=o1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=d1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=tail}
T {load W/L puts d1 near o1, and its short l keeps the mirror pole high} 400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=1u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.52p ad=5.32p ps=57.36u pd=28.76u}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=d1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=1u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.52p ad=5.32p ps=57.36u pd=28.76u}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=d1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdda}
C {devices/lab_pin.sym} 620 0 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=o1}
T {tail, 100 uA from nbias} 0 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M5 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {devices/lab_pin.sym} -20 250 0 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 20 220 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 20 280 0 0 {name=l20 lab=vssa}
T {output stage, 300 uA} 800 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M6 l=0.5u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=44p ad=38p ps=244.4u pd=203.8u}
C {devices/lab_pin.sym} 780 0 0 0 {name=l21 lab=o1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l22 lab=vdda}
C {devices/lab_pin.sym} 820 0 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 820 30 0 0 {name=l24 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=M7 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {devices/lab_pin.sym} 780 250 0 0 {name=l25 lab=nbias}
C {devices/lab_pin.sym} 820 220 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 820 250 0 0 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 820 280 0 0 {name=l28 lab=vssa}
T {miller compensation} 1100 -140 0 0 0.2 0.2 {}
T {rz sets the zero below the output pole for phase lead} 1100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1100 0 0 0 {name=RZ l=110u w=0.5u b=0 m=1 model=rsil body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l29 lab=o1}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l30 lab=cz}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CC model=cap_cmim w=48u l=46u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l31 lab=cz}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l32 lab=out}
T {estimated wire loads} 1600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l33 lab=inp}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l34 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l36 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l38 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l39 lab=d1}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l41 lab=o1}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l42 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l43 lab=cz}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l46 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l47 lab=nbias}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l48 lab=vssa}
