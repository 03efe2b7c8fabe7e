v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=hold_main}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=hold_ref}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=out_main}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=out_ref}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=pbias}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vssa}
T {current sources, 24 fingers of 4 um, about 230 uA each} 0 -420 0 0 0.2 0.2 {}
T {l=2.1u against the bias diode's 2u trims the copy to fit the power budget} 0 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MCM l=2.1u w=96u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=19.44p ad=18.24p ps=113.72u pd=105.12u}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=pbias}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l4 lab=out_main}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MCR l=2.1u w=96u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=19.44p ad=18.24p ps=113.72u pd=105.12u}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l6 lab=vdda}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l8 lab=out_ref}
T {followers, well tied to the source} 0 -120 0 0 0.2 0.2 {}
T {narrow for a small pull on the hold node, yet wide enough to leave the current source 150 mV at vin 1.4 V at ss_cold} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MFM l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=hold_main}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l10 lab=out_main}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 lab=out_main}
C {devices/lab_pin.sym} 20 30 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MFR l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=hold_ref}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l14 lab=out_ref}
C {devices/lab_pin.sym} 320 0 0 0 {name=l15 lab=out_ref}
C {devices/lab_pin.sym} 320 30 0 0 {name=l16 lab=vssa}
