v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring5: five-stage inverter ring, supplied by its current source through vsup} -200 -300 0 0 0.3 0.3 {}
T {Every node is a port so that RO2's eight copies can tie their corresponding nodes. Junction areas: the kit computes them from w and ng (as = 0).} -200 -275 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vsup}
C {iopin.sym} -200 20 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p2 lab=n1}
C {iopin.sym} -200 60 0 0 {name=p3 lab=n2}
C {iopin.sym} -200 80 0 0 {name=p4 lab=n3}
C {iopin.sym} -200 100 0 0 {name=p5 lab=n4}
C {iopin.sym} -200 120 0 0 {name=p6 lab=n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1.2u
l=0.5u}
C {lab_pin.sym} 220 170 0 0 {name=l8 sig_type=std_logic lab=n2}
C {lab_pin.sym} 180 200 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {1.2/0.5: 4x the drive of 0.3/0.5 against RO2's drawn tie wiring (about 40 fF a node, more than the rings' own); L 0.5 for matching} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2.4u
l=0.5u}
C {lab_pin.sym} 620 230 0 0 {name=l12 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 200 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 170 0 0 {name=l14 sig_type=std_logic lab=vsup}
C {lab_pin.sym} 620 200 0 0 {name=l15 sig_type=std_logic lab=vsup}
T {Wp = 2 Wn: near-equal rise and fall close to threshold} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1.2u
l=0.5u}
C {lab_pin.sym} 1020 170 0 0 {name=l16 sig_type=std_logic lab=n3}
C {lab_pin.sym} 980 200 0 1 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 230 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {as MN1} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MP2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2.4u
l=0.5u}
C {lab_pin.sym} 1420 230 0 0 {name=l20 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1380 200 0 1 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 170 0 0 {name=l22 sig_type=std_logic lab=vsup}
C {lab_pin.sym} 1420 200 0 0 {name=l23 sig_type=std_logic lab=vsup}
T {as MP1} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN3
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1.2u
l=0.5u}
C {lab_pin.sym} 220 370 0 0 {name=l24 sig_type=std_logic lab=n4}
C {lab_pin.sym} 180 400 0 1 {name=l25 sig_type=std_logic lab=n3}
C {lab_pin.sym} 220 430 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l27 sig_type=std_logic lab=vss}
T {as MN1} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP3
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2.4u
l=0.5u}
C {lab_pin.sym} 620 430 0 0 {name=l28 sig_type=std_logic lab=n4}
C {lab_pin.sym} 580 400 0 1 {name=l29 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 370 0 0 {name=l30 sig_type=std_logic lab=vsup}
C {lab_pin.sym} 620 400 0 0 {name=l31 sig_type=std_logic lab=vsup}
T {as MP1} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN4
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1.2u
l=0.5u}
C {lab_pin.sym} 1020 370 0 0 {name=l32 sig_type=std_logic lab=n5}
C {lab_pin.sym} 980 400 0 1 {name=l33 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1020 430 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l35 sig_type=std_logic lab=vss}
T {as MN1} 1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MP4
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2.4u
l=0.5u}
C {lab_pin.sym} 1420 430 0 0 {name=l36 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1380 400 0 1 {name=l37 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1420 370 0 0 {name=l38 sig_type=std_logic lab=vsup}
C {lab_pin.sym} 1420 400 0 0 {name=l39 sig_type=std_logic lab=vsup}
T {as MP1} 1460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MN5
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1.2u
l=0.5u}
C {lab_pin.sym} 220 570 0 0 {name=l40 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 600 0 1 {name=l41 sig_type=std_logic lab=n5}
C {lab_pin.sym} 220 630 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l43 sig_type=std_logic lab=vss}
T {as MN1} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP5
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2.4u
l=0.5u}
C {lab_pin.sym} 620 630 0 0 {name=l44 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 600 0 1 {name=l45 sig_type=std_logic lab=n5}
C {lab_pin.sym} 620 570 0 0 {name=l46 sig_type=std_logic lab=vsup}
C {lab_pin.sym} 620 600 0 0 {name=l47 sig_type=std_logic lab=vsup}
T {as MP1} 660 580 0 0 0.2 0.2 {}
