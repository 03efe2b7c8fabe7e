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
T {input inverter, sized like the next stage's} 0 -300 0 0 0 0.2 0.2 {}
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
T {second inverter drives the reset, the tail and the steering} 200 -300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP2 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l9 lab=in_b}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l12 lab=in_buf}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=MN2 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l13 lab=in_b}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l14 lab=in_buf}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l16 lab=vssa}
T {reset of the ramp node, the fast edge} 400 -300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPR l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l17 lab=in_buf}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l20 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CR model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l21 lab=ramp}
C {devices/lab_pin.sym} 400 130 0 0 {name=l22 lab=vssa}
T {series pmos and its dummy, whose channel forms as the series channel goes} 600 -300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MPA l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l23 lab=vanalog}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l24 lab=ramp}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l26 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -50 0 0 {name=MPD l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l27 lab=vanalog}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l28 lab=in_buf}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l30 lab=in_buf}
T {switched tail, reset high, and the dump after the trip} 800 -300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -50 0 0 {name=MNS l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l31 lab=in_buf}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l32 lab=tail}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l33 lab=vssa}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l34 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MPT l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 lab=in_buf}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l38 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MND l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 780 100 0 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 820 70 0 0 {name=l40 lab=ramp}
C {devices/lab_pin.sym} 820 100 0 0 {name=l41 lab=vssa}
C {devices/lab_pin.sym} 820 130 0 0 {name=l42 lab=tail}
T {parallel nmos, saturated in every state, steered onto the ramp from fire to trip} 1000 -300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 250 0 0 {name=MNP l=26u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 980 250 0 0 {name=l43 lab=vplage}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l44 lab=sink}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l45 lab=vssa}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l46 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -50 0 0 {name=MNK1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l47 lab=in_buf}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l48 lab=ramp}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l49 lab=vssa}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l50 lab=steer}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MNK2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 980 100 0 0 {name=l51 lab=sense_b}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l52 lab=steer}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l54 lab=sink}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MPV1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l55 lab=in_buf}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l56 lab=vdda}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l58 lab=sink}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MPV2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l59 lab=sense_b}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l60 lab=vdda}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l62 lab=sink}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -50 0 0 {name=MPST l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l200 lab=in_buf}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l201 lab=vdda}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l202 lab=vdda}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l203 lab=steer}
T {trip sense, a long bleed against a pmos on the ramp} 1600 -300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MPS l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l63 lab=ramp}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l64 lab=vdda}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l66 lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -50 0 0 {name=MNB l=12u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l67 lab=in_buf}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l68 lab=sense}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l70 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MNR l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l71 lab=in_b}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l72 lab=sense}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l73 lab=vssa}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l74 lab=vssa}
T {restoring inverters} 1800 -300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l75 lab=sense}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l76 lab=vdda}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l77 lab=vdda}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l78 lab=sense_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -50 0 0 {name=MN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l79 lab=sense}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l80 lab=sense_b}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l81 lab=vssa}
C {devices/lab_pin.sym} 1820 -20 0 0 {name=l82 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MP4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l83 lab=sense_b}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l84 lab=vdda}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l86 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -50 0 0 {name=MN4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l87 lab=sense_b}
C {devices/lab_pin.sym} 2020 -80 0 0 {name=l88 lab=out}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l89 lab=vssa}
C {devices/lab_pin.sym} 2020 -20 0 0 {name=l90 lab=vssa}
