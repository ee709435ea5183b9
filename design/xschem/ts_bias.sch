v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ts_bias: start-up branch (ibs) and constant-gm reference on rppd (ib, ibv; ibk, sunk, for ts_start's kick detector), enable en (high = on)} -200 -300 0 0 0.3 0.3 {}
T {Start-up branch: two stacked diode-connected devices, a PMOS diode and a long NMOS diode, in series across} -200 -275 0 0 0.3 0.3 {}
T {VDD through an en switch; its current (a fraction of a uA) only starts things: ibs for ts_start and the} -200 -250 0 0 0.3 0.3 {}
T {reference's kick. Nothing that must be accurate is biased from it.} -200 -225 0 0 0.3 0.3 {}
T {Reference: beta multiplier MR1 : MR2 = 1 : 8 with RR in MR2's source, I = n Vt ln8 / R, about 1 uA.} -200 -200 0 0 0.3 0.3 {}
T {Kick: while the reference is dead, kick is pulled up by the start-up branch and MST pulls current} -200 -175 0 0 0.3 0.3 {}
T {from MP2 into MR1; once MR1 runs, MNK (1:1 of MR1, 7x MSK) pulls kick to vss and MST is off.} -200 -150 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p2 lab=en}
C {iopin.sym} -200 60 0 0 {name=p3 lab=ib}
C {iopin.sym} -200 80 0 0 {name=p4 lab=ibs}
C {iopin.sym} -200 100 0 0 {name=p5 lab=ibv}
C {iopin.sym} -200 120 0 0 {name=p6 lab=ibk}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MIP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.3u}
C {lab_pin.sym} 220 230 0 0 {name=l7 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 200 0 1 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {en inverter, small: only switch gates hang on enb} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MIN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.15u
l=0.13u}
C {lab_pin.sym} 620 170 0 0 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 200 0 1 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 230 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l14 sig_type=std_logic lab=vss}
T {en inverter, minimum NMOS: lowest off leakage at en low} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MSEN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 1020 170 0 0 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 980 200 0 1 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 230 0 0 {name=l17 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1020 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {en switch of the stacked-diode branch; L 0.13u: lowest off leakage} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MSD1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=15u}
C {lab_pin.sym} 1420 170 0 0 {name=l19 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1380 200 0 1 {name=l20 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1420 230 0 0 {name=l21 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1420 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {stacked NMOS diode, upper half; L 30u in all: about 0.4 uA at tt} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MSD2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=15u}
C {lab_pin.sym} 220 370 0 0 {name=l23 sig_type=std_logic lab=sm}
C {lab_pin.sym} 180 400 0 1 {name=l24 sig_type=std_logic lab=sd}
C {lab_pin.sym} 220 430 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l26 sig_type=std_logic lab=vss}
T {stacked NMOS diode, lower half} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MSP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=2u}
C {lab_pin.sym} 620 430 0 0 {name=l27 sig_type=std_logic lab=sp}
C {lab_pin.sym} 580 400 0 1 {name=l28 sig_type=std_logic lab=sp}
C {lab_pin.sym} 620 370 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {start-up diode, L 2u for mirror accuracy} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MSU
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 1020 430 0 0 {name=l31 sig_type=std_logic lab=sp}
C {lab_pin.sym} 980 400 0 1 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {en low: start-up mirror gate to vdd} 1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MSO
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=2u}
C {lab_pin.sym} 1420 430 0 0 {name=l35 sig_type=std_logic lab=ibs}
C {lab_pin.sym} 1380 400 0 1 {name=l36 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1420 370 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {ibs = 1:1 copy of the start-up current, about 0.5 uA into ts_start} 1460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MSK
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=2u}
C {lab_pin.sym} 220 630 0 0 {name=l39 sig_type=std_logic lab=kick}
C {lab_pin.sym} 180 600 0 1 {name=l40 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 570 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {kick pull-up, a quarter of the start-up current: MNK overpowers it} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNK
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
C {lab_pin.sym} 620 570 0 0 {name=l43 sig_type=std_logic lab=kick}
C {lab_pin.sym} 580 600 0 1 {name=l44 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 630 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l46 sig_type=std_logic lab=vss}
T {1:1 of MR1 once the reference runs: 7x MSK, holds kick low; not wider: its hot leakage must stay below MSK} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MST
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 1020 570 0 0 {name=l47 sig_type=std_logic lab=np}
C {lab_pin.sym} 980 600 0 1 {name=l48 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 630 0 0 {name=l49 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 600 0 0 {name=l50 sig_type=std_logic lab=vss}
T {start-up injection MP2 -> MR1 while kick is high; short: low leakage} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MKD
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 1420 570 0 0 {name=l51 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1380 600 0 1 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 630 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l54 sig_type=std_logic lab=vss}
T {en low: kick to vss} 1460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MR1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
C {lab_pin.sym} 220 770 0 0 {name=l55 sig_type=std_logic lab=nb}
C {lab_pin.sym} 180 800 0 1 {name=l56 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 830 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l58 sig_type=std_logic lab=vss}
T {reference diode, 1 uA in weak inversion} 260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MR2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=8
w=4u
l=1u}
C {lab_pin.sym} 620 770 0 0 {name=l59 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 800 0 1 {name=l60 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 830 0 0 {name=l61 sig_type=std_logic lab=ns}
C {lab_pin.sym} 620 800 0 0 {name=l62 sig_type=std_logic lab=vss}
T {8x MR1: dVgs = n Vt ln8, about 70 mV across RR} 660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MENS
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u}
C {lab_pin.sym} 1020 770 0 0 {name=l63 sig_type=std_logic lab=np}
C {lab_pin.sym} 980 800 0 1 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 830 0 0 {name=l65 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1020 800 0 0 {name=l66 sig_type=std_logic lab=vss}
T {en switch in MR2's drain: at en low it cuts the 32 um MR2 leakage path; L 0.13u: its halo gives the lowest off leakage} 1060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MCAS
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=1u}
C {lab_pin.sym} 1420 770 0 0 {name=l67 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1380 800 0 1 {name=l68 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1420 830 0 0 {name=l69 sig_type=std_logic lab=y}
C {lab_pin.sym} 1420 800 0 0 {name=l70 sig_type=std_logic lab=vss}
T {cascode of MR2, holds its Vds near MR1's: supply rejection} 1460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPC
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=2u}
C {lab_pin.sym} 220 1030 0 0 {name=l71 sig_type=std_logic lab=vc}
C {lab_pin.sym} 180 1000 0 1 {name=l72 sig_type=std_logic lab=np}
C {lab_pin.sym} 220 970 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {cascode bias 0.5 uA from the reference: vc tracks MR1's Vgs} 260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPC2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.25u
l=2u}
C {lab_pin.sym} 620 1030 0 0 {name=l75 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 1000 0 1 {name=l76 sig_type=std_logic lab=sp}
C {lab_pin.sym} 620 970 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {60 nA from the start-up branch: vc never collapses, so no low-current stuck state} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MCB1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
C {lab_pin.sym} 1020 970 0 0 {name=l79 sig_type=std_logic lab=vc}
C {lab_pin.sym} 980 1000 0 1 {name=l80 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1020 1030 0 0 {name=l81 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1020 1000 0 0 {name=l82 sig_type=std_logic lab=vss}
T {cascode gate = two stacked Vgs, tracks MR1's Vgs over corners} 1060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MCB2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
C {lab_pin.sym} 1420 970 0 0 {name=l83 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1380 1000 0 1 {name=l84 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1420 1030 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1000 0 0 {name=l86 sig_type=std_logic lab=vss}
T {lower diode of the cascode-gate stack} 1460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MVD
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 220 1170 0 0 {name=l87 sig_type=std_logic lab=vc}
C {lab_pin.sym} 180 1200 0 1 {name=l88 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 1230 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l90 sig_type=std_logic lab=vss}
T {en low: cascode gate to vss} 260 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RR
model=rppd
spiceprefix=X
body=vss
b=0
m=1
w=0.5u
l=130u}
C {lab_pin.sym} 600 1170 0 0 {name=l91 sig_type=std_logic lab=ns}
C {lab_pin.sym} 600 1230 0 0 {name=l92 sig_type=std_logic lab=vss}
T {reference resistor about 70 kohm: I = dVgs / R about 1 uA} 660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MP1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=2u}
C {lab_pin.sym} 1020 1230 0 0 {name=l93 sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 1200 0 1 {name=l94 sig_type=std_logic lab=np}
C {lab_pin.sym} 1020 1170 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {reference mirror into MR1, L 2u for supply rejection} 1060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MP2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=2u}
C {lab_pin.sym} 1420 1230 0 0 {name=l97 sig_type=std_logic lab=np}
C {lab_pin.sym} 1380 1200 0 1 {name=l98 sig_type=std_logic lab=np}
C {lab_pin.sym} 1420 1170 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {reference diode, fed by MR2 through MEN} 1460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPU
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 220 1430 0 0 {name=l101 sig_type=std_logic lab=np}
C {lab_pin.sym} 180 1400 0 1 {name=l102 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1370 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {en low: reference PMOS gates to vdd} 260 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MND
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 620 1370 0 0 {name=l105 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 1400 0 1 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 1430 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l108 sig_type=std_logic lab=vss}
T {en low: reference NMOS gates to vss} 660 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MPO1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=2u}
C {lab_pin.sym} 1020 1430 0 0 {name=l109 sig_type=std_logic lab=ib}
C {lab_pin.sym} 980 1400 0 1 {name=l110 sig_type=std_logic lab=np}
C {lab_pin.sym} 1020 1370 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1400 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {ib output 1 uA into ts_amp's diode} 1060 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MPO2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=2u}
C {lab_pin.sym} 1420 1430 0 0 {name=l113 sig_type=std_logic lab=ibv}
C {lab_pin.sym} 1380 1400 0 1 {name=l114 sig_type=std_logic lab=np}
C {lab_pin.sym} 1420 1370 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1400 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {ibv output 1 uA into ts_vmid's diode} 1460 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MNO1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
C {lab_pin.sym} 220 1570 0 0 {name=l117 sig_type=std_logic lab=ibk}
C {lab_pin.sym} 180 1600 0 1 {name=l118 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 1630 0 0 {name=l119 sig_type=std_logic lab=ko1}
C {lab_pin.sym} 220 1600 0 0 {name=l120 sig_type=std_logic lab=vss}
T {ibk output, sunk: five of MR1's 4u/1u in series (MNO1 to MNO5), 1/5 of MR1's current, 0.2 uA at tt, from ts_start's PMOS diode MPK: the kick detector's reference; off with nb low at en low} 260 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MNO2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
C {lab_pin.sym} 620 1570 0 0 {name=l121 sig_type=std_logic lab=ko1}
C {lab_pin.sym} 580 1600 0 1 {name=l122 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 1630 0 0 {name=l123 sig_type=std_logic lab=ko2}
C {lab_pin.sym} 620 1600 0 0 {name=l124 sig_type=std_logic lab=vss}
T {ibk stack, 2 of 5: units of MR1's own size, so the 1:5 holds across corners (one 4u/5u device gave 0.6 uA: its Vt is not MR1's)} 660 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MNO3
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
C {lab_pin.sym} 1020 1570 0 0 {name=l125 sig_type=std_logic lab=ko2}
C {lab_pin.sym} 980 1600 0 1 {name=l126 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 1630 0 0 {name=l127 sig_type=std_logic lab=ko3}
C {lab_pin.sym} 1020 1600 0 0 {name=l128 sig_type=std_logic lab=vss}
T {ibk stack, 3 of 5: 20 um2 of gate in all against mismatch (0.8u/1u alone: ibk 18 % sigma, release 17 mV sigma)} 1060 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MNO4
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
C {lab_pin.sym} 1420 1570 0 0 {name=l129 sig_type=std_logic lab=ko3}
C {lab_pin.sym} 1380 1600 0 1 {name=l130 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 1630 0 0 {name=l131 sig_type=std_logic lab=ko4}
C {lab_pin.sym} 1420 1600 0 0 {name=l132 sig_type=std_logic lab=vss}
T {ibk stack, 4 of 5} 1460 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MNO5
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
C {lab_pin.sym} 220 1770 0 0 {name=l133 sig_type=std_logic lab=ko4}
C {lab_pin.sym} 180 1800 0 1 {name=l134 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 1830 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l136 sig_type=std_logic lab=vss}
T {ibk stack, 5 of 5} 260 1780 0 0 0.2 0.2 {}
