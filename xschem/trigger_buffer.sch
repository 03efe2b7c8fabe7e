v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=trig}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=clear_b}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=start}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vssa}
T {input inverter} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=trig}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l4 lab=trig_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l5 lab=trig}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l6 lab=trig_b}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l9 lab=trig_b}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l12 lab=trig_buf}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=MN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l13 lab=trig_b}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l14 lab=trig_buf}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l16 lab=vssa}
T {edge one-shot, delayed inverse of trig} 400 -300 0 0 0.2 0.2 {}
T {the set pulse is about 0.5 ns, far shorter than the least cell delay, so a long trig never sets the latch twice} 400 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l17 lab=trig_b}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l20 lab=shot_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -50 0 0 {name=MN3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l21 lab=trig_b}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l22 lab=shot_a}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l24 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 500 -120 0 0 {name=CS model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l25 lab=shot_a}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l26 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l27 lab=shot_a}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l30 lab=shot_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -50 0 0 {name=MN4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l31 lab=shot_a}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l32 lab=shot_b}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l33 lab=vssa}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l34 lab=vssa}
T {set_b = nand(trig_buf, shot_b)} 800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 lab=trig_buf}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l38 lab=set_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l39 lab=shot_b}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l42 lab=set_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -50 0 0 {name=MN5 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l43 lab=trig_buf}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l44 lab=set_b}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l45 lab=vssa}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l46 lab=set_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MN6 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 780 100 0 0 {name=l47 lab=shot_b}
C {devices/lab_pin.sym} 820 70 0 0 {name=l48 lab=set_n}
C {devices/lab_pin.sym} 820 100 0 0 {name=l49 lab=vssa}
C {devices/lab_pin.sym} 820 130 0 0 {name=l50 lab=vssa}
T {latch, q = nand(set_b, q_b), q_b = nand(clear_b, q)} 1200 -300 0 0 0.2 0.2 {}
T {clear_b is a level from sample_pulse, so a latch that powers up set is cleared} 1200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l51 lab=set_b}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l52 lab=vdda}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l54 lab=q}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MP8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l55 lab=q_b}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l56 lab=vdda}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l58 lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -50 0 0 {name=MN7 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l59 lab=set_b}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l60 lab=q}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l61 lab=vssa}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l62 lab=q_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MN8 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l63 lab=q_b}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l64 lab=q_n}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l65 lab=vssa}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l66 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MP9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l67 lab=clear_b}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l68 lab=vdda}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l69 lab=vdda}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l70 lab=q_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MP10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l71 lab=q}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l72 lab=vdda}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l74 lab=q_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -50 0 0 {name=MN9 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l75 lab=clear_b}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l76 lab=q_b}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l77 lab=vssa}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l78 lab=qb_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MN10 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l79 lab=q}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l80 lab=qb_n}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l81 lab=vssa}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l82 lab=vssa}
T {output stage, sized as the delay cell's restoring inverter so the path's cell sees a ring stage's drive} 2000 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MP11 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l83 lab=q}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l84 lab=vdda}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l86 lab=start_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -50 0 0 {name=MN11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l87 lab=q}
C {devices/lab_pin.sym} 2020 -80 0 0 {name=l88 lab=start_b}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l89 lab=vssa}
C {devices/lab_pin.sym} 2020 -20 0 0 {name=l90 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 0 {name=MP12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l91 lab=start_b}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l92 lab=vdda}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l93 lab=vdda}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l94 lab=start}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -50 0 0 {name=MN12 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l95 lab=start_b}
C {devices/lab_pin.sym} 2220 -80 0 0 {name=l96 lab=start}
C {devices/lab_pin.sym} 2220 -50 0 0 {name=l97 lab=vssa}
C {devices/lab_pin.sym} 2220 -20 0 0 {name=l98 lab=vssa}
T {estimated wire loads} 2400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l99 lab=trig}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l100 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l101 lab=trig_b}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l102 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l103 lab=trig_buf}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l104 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2700 0 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l105 lab=shot_a}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l106 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l107 lab=shot_b}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2900 0 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l109 lab=set_b}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l110 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=CW7 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l111 lab=set_n}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l112 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3100 -30 0 0 {name=l113 lab=q}
C {devices/lab_pin.sym} 3100 30 0 0 {name=l114 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l115 lab=q_b}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l116 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3300 0 0 0 {name=CW10 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l117 lab=q_n}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l118 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=CW11 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l119 lab=qb_n}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l120 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3500 0 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l121 lab=clear_b}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l122 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l123 lab=start_b}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l124 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3700 0 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3700 -30 0 0 {name=l125 lab=start}
C {devices/lab_pin.sym} 3700 30 0 0 {name=l126 lab=vssa}
