v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ts_start: power-down switches, bounded pre-bias kick of PG, a kick detector with hysteresis, hold.} -200 -300 0 0 0.3 0.3 {}
T {No runaway escape: R1 keeps vres above vfast with PG at VSS, so the amplifier lifts PG out of runaway (decision 2;} -200 -275 0 0 0.3 0.3 {}
T {settle from the overdriven start at every corner, crossing and mismatch sample). Logic: static CMOS on VDD, L 0.3u, low leakage.} -200 -250 0 0 0.3 0.3 {}
T {Kick detector (design review N1): MS on vfast against copies of ibk, the constant-gm current, so its trip points follow neither} -200 -225 0 0 0.3 0.3 {}
T {the supply nor ibs: released (rising vfast) against MPA + MPR, re-armed (falling vfast) against MPA alone; requested from the en edge (MKU). ibs feeds only the pre-bias (MN0, MN5).} -200 -200 0 0 0.3 0.3 {}
T {Trip points (benches/detector.sp, row kick_release, kick_rearm, kick_hysteresis): release 0.34..0.49 V, re-arm 0.16..0.28 V, hysteresis 0.13 V or more.} -200 -175 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p2 lab=en}
C {iopin.sym} -200 60 0 0 {name=p3 lab=pg}
C {iopin.sym} -200 80 0 0 {name=p4 lab=vfast}
C {iopin.sym} -200 100 0 0 {name=p5 lab=vres}
C {iopin.sym} -200 120 0 0 {name=p6 lab=vslow}
C {iopin.sym} -200 140 0 0 {name=p7 lab=ibs}
C {iopin.sym} -200 150 0 0 {name=p9 lab=ibk}
C {iopin.sym} -200 160 0 0 {name=p8 lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN0
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=2u}
C {lab_pin.sym} 220 170 0 0 {name=l10 sig_type=std_logic lab=ibs}
C {lab_pin.sym} 180 200 0 1 {name=l11 sig_type=std_logic lab=ibs}
C {lab_pin.sym} 220 230 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l13 sig_type=std_logic lab=vss}
T {diode for the start-up current ibs from ts_bias, now for the pre-bias sink MN5 alone; L 2u for mirror accuracy} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPK
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=4u}
C {lab_pin.sym} 620 230 0 0 {name=l14 sig_type=std_logic lab=ibk}
C {lab_pin.sym} 580 200 0 1 {name=l15 sig_type=std_logic lab=ibk}
C {lab_pin.sym} 620 170 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {receiver of ibk (sunk by ts_bias: 1/5 of its constant-gm MR1, 0.13 to 0.18 uA over tt/ss/ff, -20 C); L 4u: 16 um2 against mismatch; gate ibk for the ks pull-ups} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPR
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=4u}
C {lab_pin.sym} 1020 230 0 0 {name=l18 sig_type=std_logic lab=kr}
C {lab_pin.sym} 980 200 0 1 {name=l19 sig_type=std_logic lab=ibk}
C {lab_pin.sym} 1020 170 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {release pull-up, 1:1 of ibk, on ks through MPRS while the kick is requested (ks high)} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPA
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=4u}
C {lab_pin.sym} 1420 230 0 0 {name=l22 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1380 200 0 1 {name=l23 sig_type=std_logic lab=ibk}
C {lab_pin.sym} 1420 170 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {re-arm pull-up, 1/13 of ibk (about 12 nA), always on ks; with MS it sets the re-arm, 0.16 to 0.28 V} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MS
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.4u
l=15u}
C {lab_pin.sym} 220 370 0 0 {name=l26 sig_type=std_logic lab=ks}
C {lab_pin.sym} 180 400 0 1 {name=l27 sig_type=std_logic lab=vfast}
C {lab_pin.sym} 220 430 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l29 sig_type=std_logic lab=vss}
T {current-flows sense on vfast, 0.4u/15u: released when it sinks MPA + MPR, at vfast 0.34 to 0.49 V over tt/ss/ff and the crossings at 1.08/1.32 V, -20/85 C (the supply moves it 4 mV at most; mismatch sigma 8 mV at tt); at ff 0.36 to 0.41 V, at ff wcs -20 C 0.35 V against the lowest correct vfast 0.591 V; re-armed below MPA's current at 0.16 to 0.28 V, above the zero-current state's vfast (0.074 V at most); 0.45u/15u put the release 16 mV lower, 0.3u/20u (moderate inversion) 0.1 V higher hot than cold} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MKU
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.3u}
C {lab_pin.sym} 620 430 0 0 {name=l30 sig_type=std_logic lab=ks}
C {lab_pin.sym} 580 400 0 1 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 370 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {holds ks high in power-down, where ks would float: the kick is requested from the en edge (hold with it), before ibk flows, as the wake needs; released once vfast lifts MS} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN5
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2.4u
l=2u}
C {lab_pin.sym} 1020 370 0 0 {name=l60 sig_type=std_logic lab=nk}
C {lab_pin.sym} 980 400 0 1 {name=l61 sig_type=std_logic lab=ibs}
C {lab_pin.sym} 1020 430 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l63 sig_type=std_logic lab=vss}
T {pre-bias sink 2.4 x ibs (~1.2 uA) during the kick} 1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MN5S
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u}
C {lab_pin.sym} 1420 370 0 0 {name=l64 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1380 400 0 1 {name=l65 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1420 430 0 0 {name=l66 sig_type=std_logic lab=nk}
C {lab_pin.sym} 1420 400 0 0 {name=l67 sig_type=std_logic lab=vss}
T {pre-bias branch only during the kick} 1460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPB
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=2u}
C {lab_pin.sym} 220 630 0 0 {name=l68 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 180 600 0 1 {name=l69 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 220 570 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {PMOS diode, 1/16 of MA (1u against MA's 16u, both L 2u): with 2.4 x ibs in it, PG puts about 16 x 1.2 uA ~ 19 uA in MA, near the loop's 17.9 uA at tt} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MTN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u}
C {lab_pin.sym} 620 570 0 0 {name=l72 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 600 0 1 {name=l73 sig_type=std_logic lab=kick}
C {lab_pin.sym} 620 630 0 0 {name=l74 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 620 600 0 0 {name=l75 sig_type=std_logic lab=vss}
T {kick transmission gate, NMOS side} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MTP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u}
C {lab_pin.sym} 1020 630 0 0 {name=l76 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 600 0 1 {name=l77 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 1020 570 0 0 {name=l78 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1020 600 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {kick transmission gate, PMOS side} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPU
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u}
C {lab_pin.sym} 1420 630 0 0 {name=l80 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1380 600 0 1 {name=l81 sig_type=std_logic lab=offb}
C {lab_pin.sym} 1420 570 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {power-down: PG to VDD in ~1 ns against C_pg and MA/MB's gates (~300 fF)} 1460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MDF
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 220 770 0 0 {name=l84 sig_type=std_logic lab=vfast}
C {lab_pin.sym} 180 800 0 1 {name=l85 sig_type=std_logic lab=off}
C {lab_pin.sym} 220 830 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l87 sig_type=std_logic lab=vss}
T {power-down: RO1 supply to VSS} 260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MDR
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 620 770 0 0 {name=l88 sig_type=std_logic lab=vres}
C {lab_pin.sym} 580 800 0 1 {name=l89 sig_type=std_logic lab=off}
C {lab_pin.sym} 620 830 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l91 sig_type=std_logic lab=vss}
T {power-down: RO2 top of R1 to VSS} 660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MDS
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 1020 770 0 0 {name=l92 sig_type=std_logic lab=vslow}
C {lab_pin.sym} 980 800 0 1 {name=l93 sig_type=std_logic lab=off}
C {lab_pin.sym} 1020 830 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l95 sig_type=std_logic lab=vss}
T {power-down: RO2 supply to VSS} 1060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPC1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 620 1030 0 0 {name=l144 sig_type=std_logic lab=off}
C {lab_pin.sym} 580 1000 0 1 {name=l145 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 970 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l147 sig_type=std_logic lab=vdd}
T {off = not en: gate of the power-down switches} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MNC1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 1020 970 0 0 {name=l152 sig_type=std_logic lab=off}
C {lab_pin.sym} 980 1000 0 1 {name=l153 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 1030 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l155 sig_type=std_logic lab=vss}
T {off = not en} 1060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPD1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 1420 1030 0 0 {name=l160 sig_type=std_logic lab=offb}
C {lab_pin.sym} 1380 1000 0 1 {name=l161 sig_type=std_logic lab=off}
C {lab_pin.sym} 1420 970 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1000 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {offb = not off} 1460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MND1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.3u}
C {lab_pin.sym} 220 1170 0 0 {name=l164 sig_type=std_logic lab=offb}
C {lab_pin.sym} 180 1200 0 1 {name=l165 sig_type=std_logic lab=off}
C {lab_pin.sym} 220 1230 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l167 sig_type=std_logic lab=vss}
T {offb = not off} 260 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPE1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 620 1230 0 0 {name=l168 sig_type=std_logic lab=ksb}
C {lab_pin.sym} 580 1200 0 1 {name=l169 sig_type=std_logic lab=ks}
C {lab_pin.sym} 620 1170 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l171 sig_type=std_logic lab=vdd}
T {ksb = not ks} 660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNE1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.3u}
C {lab_pin.sym} 1020 1170 0 0 {name=l172 sig_type=std_logic lab=ksb}
C {lab_pin.sym} 980 1200 0 1 {name=l173 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1020 1230 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l175 sig_type=std_logic lab=vss}
T {ksb = not ks} 1060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPF1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 1420 1230 0 0 {name=l176 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1380 1200 0 1 {name=l177 sig_type=std_logic lab=ksb}
C {lab_pin.sym} 1420 1170 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l179 sig_type=std_logic lab=vdd}
T {kick = nor ksb off} 1460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPF2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 220 1430 0 0 {name=l180 sig_type=std_logic lab=kick}
C {lab_pin.sym} 180 1400 0 1 {name=l181 sig_type=std_logic lab=off}
C {lab_pin.sym} 220 1370 0 0 {name=l182 sig_type=std_logic lab=x5}
C {lab_pin.sym} 220 1400 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {kick = nor ksb off} 260 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MNF1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.3u}
C {lab_pin.sym} 620 1370 0 0 {name=l184 sig_type=std_logic lab=kick}
C {lab_pin.sym} 580 1400 0 1 {name=l185 sig_type=std_logic lab=ksb}
C {lab_pin.sym} 620 1430 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l187 sig_type=std_logic lab=vss}
T {kick = nor ksb off} 660 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MNF2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.3u}
C {lab_pin.sym} 1020 1370 0 0 {name=l188 sig_type=std_logic lab=kick}
C {lab_pin.sym} 980 1400 0 1 {name=l189 sig_type=std_logic lab=off}
C {lab_pin.sym} 1020 1430 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l191 sig_type=std_logic lab=vss}
T {kick = nor ksb off} 1060 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MPG1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 1420 1430 0 0 {name=l192 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 1380 1400 0 1 {name=l193 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1420 1370 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1400 0 0 {name=l195 sig_type=std_logic lab=vdd}
T {kickb = not kick} 1460 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MNG1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.3u}
C {lab_pin.sym} 220 1570 0 0 {name=l196 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 180 1600 0 1 {name=l197 sig_type=std_logic lab=kick}
C {lab_pin.sym} 220 1630 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l199 sig_type=std_logic lab=vss}
T {kickb = not kick} 260 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MPH1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 620 1630 0 0 {name=l200 sig_type=std_logic lab=x6}
C {lab_pin.sym} 580 1600 0 1 {name=l201 sig_type=std_logic lab=kick}
C {lab_pin.sym} 620 1570 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1600 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {holdb = nor kick off} 660 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MPH2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 1020 1630 0 0 {name=l204 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 980 1600 0 1 {name=l205 sig_type=std_logic lab=off}
C {lab_pin.sym} 1020 1570 0 0 {name=l206 sig_type=std_logic lab=x6}
C {lab_pin.sym} 1020 1600 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {holdb = nor kick off} 1060 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MNH1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.3u}
C {lab_pin.sym} 1420 1570 0 0 {name=l208 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1380 1600 0 1 {name=l209 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1420 1630 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1600 0 0 {name=l211 sig_type=std_logic lab=vss}
T {holdb = nor kick off} 1460 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MNH2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.3u}
C {lab_pin.sym} 220 1770 0 0 {name=l212 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 180 1800 0 1 {name=l213 sig_type=std_logic lab=off}
C {lab_pin.sym} 220 1830 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l215 sig_type=std_logic lab=vss}
T {holdb = nor kick off} 260 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MPJ1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 620 1830 0 0 {name=l216 sig_type=std_logic lab=hold}
C {lab_pin.sym} 580 1800 0 1 {name=l217 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 620 1770 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1800 0 0 {name=l219 sig_type=std_logic lab=vdd}
T {hold = kick or off, to ts_amp} 660 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MNJ1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.3u}
C {lab_pin.sym} 1020 1770 0 0 {name=l220 sig_type=std_logic lab=hold}
C {lab_pin.sym} 980 1800 0 1 {name=l221 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1020 1830 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l223 sig_type=std_logic lab=vss}
T {hold = kick or off} 1060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MPRS
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.3u}
C {lab_pin.sym} 1420 1830 0 0 {name=l140 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1380 1800 0 1 {name=l141 sig_type=std_logic lab=ksb}
C {lab_pin.sym} 1420 1770 0 0 {name=l142 sig_type=std_logic lab=kr}
C {lab_pin.sym} 1420 1800 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {hysteresis: adds MPR to MPA while ks is high (ksb low): release at 14x the re-arm current} 1460 1780 0 0 0.2 0.2 {}
