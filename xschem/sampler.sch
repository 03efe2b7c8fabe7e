v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=hold}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=phi}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=phib}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vssa}
T {switch, drain fingers on hold} 0 -300 0 0 0.2 0.2 {}
T {min l, because ron and the channel charge both scale with it} 0 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MSW l=0.45u w=90u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.6p ad=17.1p ps=107.4u pd=96.84u}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l1 lab=phi}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l2 lab=hold}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 lab=vin}
T {half-size dummy, both ends on hold} 300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=MDU l=0.45u w=45u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.3p ad=9.3p ps=53.72u pd=53.72u}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l5 lab=phib}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l6 lab=hold}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l8 lab=hold}
T {hold capacitor} 600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=CH model=cap_cmim w=13.2u l=13.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l9 lab=hold}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l10 lab=vssa}
