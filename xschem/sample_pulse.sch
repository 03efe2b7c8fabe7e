v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=phi}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=phib}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=clear_b}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=pbias}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vssa}
T {input inverter, equal to the delay cell input so the ring stages see the same load} 0 -300 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l9 lab=in_b}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l12 lab=in_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=MN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l13 lab=in_b}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l14 lab=in_a}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l16 lab=vssa}
T {width timer, 40 uA mirrored from pbias into CT} 400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MPC1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l20 lab=timer_src}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MPC2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l22 lab=vdda}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l24 lab=timer_src}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPC3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l28 lab=timer_src}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MPC4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l29 lab=pbias}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l30 lab=vdda}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l32 lab=timer_src}
T {the current is steered to vssa between pulses, so timer_src never rises to vdda} 400 -400 0 0 0.2 0.2 {}
T {and dumps no charge into CT when the pulse starts} 400 -380 0 0 0.2 0.2 {}
T {the ramp starts once the driver has turned the switch on, not at in_a, because the driver chain's slow leading edge} 400 -360 0 0 0.2 0.2 {}
T {took 2.5 of a 2.6 ns timer at ff, 3.0 V and 125 C. After the pulse CT holds its level until in_b resets it} 400 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -150 0 0 {name=MPS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l33 lab=drive_b}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l34 lab=timer_src}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l36 lab=timer}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -150 0 0 {name=MPD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l37 lab=drive_a}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l38 lab=timer_src}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MNR l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 480 0 0 0 {name=l41 lab=in_b}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l42 lab=timer}
C {devices/lab_pin.sym} 520 0 0 0 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 520 30 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 650 -50 0 0 {name=CT model=cap_cmim w=4.77u l=4.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -80 0 0 {name=l45 lab=timer}
C {devices/lab_pin.sym} 650 -20 0 0 {name=l46 lab=vssa}
T {three inverters sharpen the slow timer ramp} 800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l47 lab=timer}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l48 lab=vdda}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l50 lab=sharp_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -50 0 0 {name=MN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l51 lab=timer}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l52 lab=sharp_a}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l54 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MPT1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l55 lab=sharp_a}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l56 lab=vdda}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l58 lab=sharp_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -50 0 0 {name=MNT1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l59 lab=sharp_a}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l60 lab=sharp_b}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l61 lab=vssa}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l62 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MPT2 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l63 lab=sharp_b}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l64 lab=vdda}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l66 lab=timer_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -50 0 0 {name=MNT2 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l67 lab=sharp_b}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l68 lab=timer_b}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l70 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=MP4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l71 lab=timer_b}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l72 lab=vdda}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l74 lab=timer_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -50 0 0 {name=MN4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l75 lab=timer_b}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l76 lab=timer_a}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l77 lab=vssa}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l78 lab=vssa}
T {window = nand(in_a, timer_b), low for the pulse} 1200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP5 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l79 lab=in_a}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l80 lab=vdda}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l81 lab=vdda}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l82 lab=window}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MP6 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l83 lab=timer_b}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l84 lab=vdda}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l86 lab=window}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -50 0 0 {name=MN5 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l87 lab=in_a}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l88 lab=window}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l89 lab=vssa}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l90 lab=window_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MN6 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l91 lab=timer_b}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l92 lab=window_n}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l93 lab=vssa}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l94 lab=vssa}
T {switch driver} 1600 -420 0 0 0.2 0.2 {}
T {min l here, because the falling phi edge is the sampling instant} 1600 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MP7 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l95 lab=window}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l96 lab=vdda}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l97 lab=vdda}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l98 lab=drive_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -50 0 0 {name=MN7 l=0.45u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.72p ad=9.12p ps=74.12u pd=49.52u}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l99 lab=window}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l100 lab=drive_a}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l101 lab=vssa}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l102 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MP8 l=0.45u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.4p ad=30.4p ps=186.7u pd=166.1u}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l103 lab=drive_a}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l104 lab=vdda}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l105 lab=vdda}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l106 lab=drive_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -50 0 0 {name=MN8 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l107 lab=drive_a}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l108 lab=drive_b}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l109 lab=vssa}
C {devices/lab_pin.sym} 1820 -20 0 0 {name=l110 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MP9 l=0.45u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l111 lab=drive_p}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l112 lab=vdda}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l113 lab=vdda}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l114 lab=phi}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -50 0 0 {name=MN9 l=0.45u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.6p ad=45.6p ps=269.7u pd=249.1u}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l115 lab=drive_b}
C {devices/lab_pin.sym} 2020 -80 0 0 {name=l116 lab=phi_low}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l117 lab=vssa}
C {devices/lab_pin.sym} 2020 -20 0 0 {name=l118 lab=vssa}
T {the phi pmos gets its own slower pull-up, so the nmos holds phi before the pmos lets go} 1700 160 0 0 0.2 0.2 {}
T {and the pmos channel charge cannot lift the switch gates over vdda} 1700 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=MP8B l=0.45u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.52p ad=5.32p ps=57.36u pd=28.76u}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l201 lab=drive_a}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l202 lab=vdda}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l203 lab=vdda}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l204 lab=drive_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MN8B l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l205 lab=drive_a}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l206 lab=drive_p}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l207 lab=vssa}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l208 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 5200 0 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 5200 -30 0 0 {name=l209 lab=drive_p}
C {devices/lab_pin.sym} 5200 30 0 0 {name=l210 lab=vssa}
T {cascode with its gate on vdda, so the rising drive_b kicks nothing into the switch gates} 1900 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MNC9 l=0.45u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.6p ad=45.6p ps=269.7u pd=249.1u}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l211 lab=vdda}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l212 lab=phi}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l213 lab=vssa}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l214 lab=phi_low}
C {sg13g2_pr/cap_cpara.sym} 5300 0 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 5300 -30 0 0 {name=l215 lab=phi_low}
C {devices/lab_pin.sym} 5300 30 0 0 {name=l216 lab=vssa}
T {dummy driver, one stage shorter} 2200 -420 0 0 0.2 0.2 {}
T {skewed so that phib rises while phi falls} 2200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 0 {name=MP10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l119 lab=window}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l120 lab=vdda}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l121 lab=vdda}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l122 lab=dummy_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -50 0 0 {name=MN10 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l123 lab=window}
C {devices/lab_pin.sym} 2220 -80 0 0 {name=l124 lab=dummy_a}
C {devices/lab_pin.sym} 2220 -50 0 0 {name=l125 lab=vssa}
C {devices/lab_pin.sym} 2220 -20 0 0 {name=l126 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MP11 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l127 lab=dummy_a}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l128 lab=vdda}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l129 lab=vdda}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l130 lab=phib}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -50 0 0 {name=MN11 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l131 lab=dummy_a}
C {devices/lab_pin.sym} 2420 -80 0 0 {name=l132 lab=phib}
C {devices/lab_pin.sym} 2420 -50 0 0 {name=l133 lab=vssa}
C {devices/lab_pin.sym} 2420 -20 0 0 {name=l134 lab=vssa}
T {clear_b = nand(in_a, timer_a, phib)} 2600 -420 0 0 0.2 0.2 {}
T {phib keeps the clear off until the switch gate has fallen} 2600 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -200 0 0 {name=MP12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l135 lab=in_a}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l136 lab=vdda}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l137 lab=vdda}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l138 lab=clear_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -200 0 0 {name=MP13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l139 lab=timer_a}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l140 lab=vdda}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l141 lab=vdda}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l142 lab=clear_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -200 0 0 {name=MP14 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l143 lab=phib}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l144 lab=vdda}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l145 lab=vdda}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l146 lab=clear_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -50 0 0 {name=MN12 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2580 -50 0 0 {name=l147 lab=in_a}
C {devices/lab_pin.sym} 2620 -80 0 0 {name=l148 lab=clear_b}
C {devices/lab_pin.sym} 2620 -50 0 0 {name=l149 lab=vssa}
C {devices/lab_pin.sym} 2620 -20 0 0 {name=l150 lab=clear_n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 0 {name=MN13 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l151 lab=timer_a}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l152 lab=clear_n1}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l153 lab=vssa}
C {devices/lab_pin.sym} 2620 130 0 0 {name=l154 lab=clear_n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 250 0 0 {name=MN14 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2580 250 0 0 {name=l155 lab=phib}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l156 lab=clear_n2}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l157 lab=vssa}
C {devices/lab_pin.sym} 2620 280 0 0 {name=l158 lab=vssa}
T {estimated wire loads, phi and phib run to both samplers} 3300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l159 lab=in}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l160 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l161 lab=in_b}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l162 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3500 0 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l163 lab=in_a}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l164 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l165 lab=timer_src}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l166 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3700 0 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3700 -30 0 0 {name=l167 lab=timer}
C {devices/lab_pin.sym} 3700 30 0 0 {name=l168 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 3800 -30 0 0 {name=l169 lab=sharp_a}
C {devices/lab_pin.sym} 3800 30 0 0 {name=l170 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3900 0 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l171 lab=sharp_b}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l172 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4000 0 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 4000 -30 0 0 {name=l173 lab=timer_b}
C {devices/lab_pin.sym} 4000 30 0 0 {name=l174 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4100 0 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 4100 -30 0 0 {name=l175 lab=timer_a}
C {devices/lab_pin.sym} 4100 30 0 0 {name=l176 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=l177 lab=window}
C {devices/lab_pin.sym} 4200 30 0 0 {name=l178 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4300 0 0 0 {name=CW11 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 4300 -30 0 0 {name=l179 lab=window_n}
C {devices/lab_pin.sym} 4300 30 0 0 {name=l180 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4400 0 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 4400 -30 0 0 {name=l181 lab=drive_a}
C {devices/lab_pin.sym} 4400 30 0 0 {name=l182 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4500 0 0 0 {name=CW13 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l183 lab=drive_b}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l184 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4600 0 0 0 {name=CW14 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 4600 -30 0 0 {name=l185 lab=phi}
C {devices/lab_pin.sym} 4600 30 0 0 {name=l186 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4700 0 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 4700 -30 0 0 {name=l187 lab=dummy_a}
C {devices/lab_pin.sym} 4700 30 0 0 {name=l188 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4800 0 0 0 {name=CW16 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l189 lab=phib}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l190 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4900 0 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 4900 -30 0 0 {name=l191 lab=clear_b}
C {devices/lab_pin.sym} 4900 30 0 0 {name=l192 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 5000 0 0 0 {name=CW18 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 5000 -30 0 0 {name=l193 lab=clear_n1}
C {devices/lab_pin.sym} 5000 30 0 0 {name=l194 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 5100 0 0 0 {name=CW19 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 5100 -30 0 0 {name=l195 lab=clear_n2}
C {devices/lab_pin.sym} 5100 30 0 0 {name=l196 lab=vssa}
