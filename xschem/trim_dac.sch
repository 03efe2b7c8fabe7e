v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=t4}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=t3}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=t2}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=t1}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=t0}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=vref}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=nbias}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=vssa}
T {loop amplifier holds sense at vref} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vref}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=ota_mirror}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=ota_tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MA2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=sense}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=gate_n}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=ota_tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MA3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=ota_mirror}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 lab=ota_mirror}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MA4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=ota_mirror}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdda}
C {devices/lab_pin.sym} 620 0 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=gate_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MA5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 250 0 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 20 220 0 0 {name=l18 lab=ota_tail}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 20 280 0 0 {name=l20 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 200 250 0 0 {name=CN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 220 0 0 {name=l21 lab=gate_n}
C {devices/lab_pin.sym} 200 280 0 0 {name=l22 lab=vssa}
T {unit current vref / 73 kohm, so the step times the network resistance is fixed} 800 -140 0 0 0.2 0.2 {}
T {a source follower drives sense, which leaves gate_n the only slow node of the loop} 800 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN0 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 lab=gate_n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l24 lab=gate_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l25 lab=vssa}
C {devices/lab_pin.sym} 820 30 0 0 {name=l26 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP0 l=8u w=79u ng=158 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.16p ad=15.01p ps=140.64u pd=139.04u}
C {devices/lab_pin.sym} 980 0 0 0 {name=l27 lab=gate_p}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l30 lab=gate_p}
C {sg13g2_pr/rsil.sym} 1150 0 0 0 {name=RU1 l=1350u w=0.5u b=0 m=1 model=rsil body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 1150 -30 0 0 {name=l31 lab=sense}
C {devices/lab_pin.sym} 1150 30 0 0 {name=l32 lab=r1}
C {sg13g2_pr/rsil.sym} 1300 0 0 0 {name=RU2 l=1350u w=0.5u b=0 m=1 model=rsil body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l33 lab=r1}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l34 lab=r2}
C {sg13g2_pr/rsil.sym} 1450 0 0 0 {name=RU3 l=1350u w=0.5u b=0 m=1 model=rsil body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 1450 -30 0 0 {name=l35 lab=r2}
C {devices/lab_pin.sym} 1450 30 0 0 {name=l36 lab=r3}
C {sg13g2_pr/rsil.sym} 1600 0 0 0 {name=RU4 l=1350u w=0.5u b=0 m=1 model=rsil body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l37 lab=r3}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l38 lab=vssa}
T {binary sources, every finger a 0.5u unit of the 79u master (1/158 each)} 0 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MB0 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -20 600 0 0 {name=l39 lab=gate_p}
C {devices/lab_pin.sym} 20 570 0 0 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 20 600 0 0 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 20 630 0 0 {name=l42 lab=src0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 850 0 0 {name=MS0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -20 850 0 0 {name=l43 lab=t0}
C {devices/lab_pin.sym} 20 820 0 0 {name=l44 lab=src0}
C {devices/lab_pin.sym} 20 850 0 0 {name=l45 lab=vssa}
C {devices/lab_pin.sym} 20 880 0 0 {name=l46 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MB1 l=8u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.19p ps=3.36u pd=1.76u}
C {devices/lab_pin.sym} 180 600 0 0 {name=l47 lab=gate_p}
C {devices/lab_pin.sym} 220 570 0 0 {name=l48 lab=vdda}
C {devices/lab_pin.sym} 220 600 0 0 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 220 630 0 0 {name=l50 lab=src1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 850 0 0 {name=MS1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 180 850 0 0 {name=l51 lab=t1}
C {devices/lab_pin.sym} 220 820 0 0 {name=l52 lab=src1}
C {devices/lab_pin.sym} 220 850 0 0 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 220 880 0 0 {name=l54 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MB2 l=8u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {devices/lab_pin.sym} 380 600 0 0 {name=l55 lab=gate_p}
C {devices/lab_pin.sym} 420 570 0 0 {name=l56 lab=vdda}
C {devices/lab_pin.sym} 420 600 0 0 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 420 630 0 0 {name=l58 lab=src2}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 850 0 0 {name=MS2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 380 850 0 0 {name=l59 lab=t2}
C {devices/lab_pin.sym} 420 820 0 0 {name=l60 lab=src2}
C {devices/lab_pin.sym} 420 850 0 0 {name=l61 lab=vssa}
C {devices/lab_pin.sym} 420 880 0 0 {name=l62 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MB3 l=8u w=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.91p ad=0.76p ps=8.64u pd=7.04u}
C {devices/lab_pin.sym} 580 600 0 0 {name=l63 lab=gate_p}
C {devices/lab_pin.sym} 620 570 0 0 {name=l64 lab=vdda}
C {devices/lab_pin.sym} 620 600 0 0 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 620 630 0 0 {name=l66 lab=src3}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 850 0 0 {name=MS3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 580 850 0 0 {name=l67 lab=t3}
C {devices/lab_pin.sym} 620 820 0 0 {name=l68 lab=src3}
C {devices/lab_pin.sym} 620 850 0 0 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 620 880 0 0 {name=l70 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MB4 l=8u w=8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.67p ad=1.52p ps=15.68u pd=14.08u}
C {devices/lab_pin.sym} 780 600 0 0 {name=l71 lab=gate_p}
C {devices/lab_pin.sym} 820 570 0 0 {name=l72 lab=vdda}
C {devices/lab_pin.sym} 820 600 0 0 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 820 630 0 0 {name=l74 lab=src4}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 850 0 0 {name=MS4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 780 850 0 0 {name=l75 lab=t4}
C {devices/lab_pin.sym} 820 820 0 0 {name=l76 lab=src4}
C {devices/lab_pin.sym} 820 850 0 0 {name=l77 lab=vssa}
C {devices/lab_pin.sym} 820 880 0 0 {name=l78 lab=out}
T {16-unit sink cancels bit 4 at code 16} 1100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 600 0 0 {name=MPK l=8u w=8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.67p ad=1.52p ps=15.68u pd=14.08u}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l79 lab=gate_p}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l80 lab=vdda}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l81 lab=vdda}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l82 lab=sink_gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MNK l=8u w=8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.67p ad=1.52p ps=15.68u pd=14.08u}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l83 lab=sink_gate}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l84 lab=sink_gate}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l85 lab=vssa}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l86 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MNS l=8u w=8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.67p ad=1.52p ps=15.68u pd=14.08u}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l87 lab=sink_gate}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l88 lab=out}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l89 lab=vssa}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l90 lab=vssa}
T {estimated wire loads} 1800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l91 lab=vref}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l92 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l94 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l95 lab=ota_tail}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l97 lab=ota_mirror}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l98 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l99 lab=gate_n}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l100 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l101 lab=sense}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l102 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l103 lab=gate_p}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l104 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l105 lab=sink_gate}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l106 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l107 lab=src0}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2700 0 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l109 lab=src1}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l110 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l111 lab=src2}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l112 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2900 0 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l113 lab=src3}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l114 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l115 lab=src4}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l116 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3100 -30 0 0 {name=l117 lab=t0}
C {devices/lab_pin.sym} 3100 30 0 0 {name=l118 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l119 lab=t1}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l120 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3300 0 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l121 lab=t2}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l122 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l123 lab=t3}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l124 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3500 0 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l125 lab=t4}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l126 lab=vssa}
