v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=main}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=ref}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vssa}
T {18.2 kohm nominal and about 12.4 kohm at ff and -40 C} 0 -120 0 0 0.2 0.2 {}
T {a lower value cuts thermal noise but draws more from the followers} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 l=1350u w=0.5u b=0 m=1 model=rsil body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=main}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=inp}
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=R2 l=1350u w=0.5u b=0 m=1 model=rsil body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=vref}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=R3 l=1350u w=0.5u b=0 m=1 model=rsil body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=ref}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=inn}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=R4 l=1350u w=0.5u b=0 m=1 model=rsil body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=out}
T {estimated wire loads} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 lab=main}
C {devices/lab_pin.sym} 900 30 0 0 {name=l10 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l11 lab=ref}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=vref}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l14 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l16 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l18 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l20 lab=vssa}
