v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ts_amp: folded-cascode first stage (NMOS input pair) + PMOS common-source second stage, Miller compensated} -200 -300 0 0 0.3 0.3 {}
T {While held, o1 is clamped to a replica of the balanced output stage, so the first stage does not wind up} -200 -275 0 0 0.3 0.3 {}
T {and Cc does not carry the kick of PG into o1.} -200 -250 0 0 0.3 0.3 {}
T {out = PG rises when inp - inn rises. hold high: output stage cut on both sides, out released.} -200 -225 0 0 0.3 0.3 {}
T {ib: about 1 uA sourced into the port; the port node ib is the NMOS mirror gate line. Offset: sigma = AVT sqrt(2/WL) x gm_i/gm1 (kit 3.9 / 2.2 mV um).} -200 -200 0 0 0.3 0.3 {}
T {The kit's lv NMOS has gm/gds of only 25-40, so the first-stage gain comes from cascodes.} -200 -175 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p2 lab=inp}
C {iopin.sym} -200 60 0 0 {name=p3 lab=inn}
C {iopin.sym} -200 80 0 0 {name=p4 lab=out}
C {iopin.sym} -200 100 0 0 {name=p5 lab=ib}
C {iopin.sym} -200 120 0 0 {name=p6 lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M0A
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=2u}
C {lab_pin.sym} 220 170 0 0 {name=l8 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 200 0 1 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 230 0 0 {name=l10 sig_type=std_logic lab=m0m}
C {lab_pin.sym} 220 200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {ib diode, 1 uA; two-stack and narrow: low leakage when ib is 0} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M0B
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=2u}
C {lab_pin.sym} 620 170 0 0 {name=l12 sig_type=std_logic lab=m0m}
C {lab_pin.sym} 580 200 0 1 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {lower half of the ib diode stack} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M5A
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=2
w=0.3u
l=2u}
C {lab_pin.sym} 1020 170 0 0 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 200 0 1 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 230 0 0 {name=l18 sig_type=std_logic lab=m5m}
C {lab_pin.sym} 1020 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {tail 2 uA = 2x ib (m=2 of the ib unit): twice the first cut, so gm1 doubles and every load device refers to the input at half} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M5B
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=2
w=0.3u
l=2u}
C {lab_pin.sym} 1420 170 0 0 {name=l20 sig_type=std_logic lab=m5m}
C {lab_pin.sym} 1380 200 0 1 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1420 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {lower half of the tail stack} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=20u
l=4u}
C {lab_pin.sym} 220 370 0 0 {name=l24 sig_type=std_logic lab=f1}
C {lab_pin.sym} 180 400 0 1 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 430 0 0 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 400 0 0 {name=l27 sig_type=std_logic lab=vss}
T {input (-), 1 uA in weak inversion (gm/Id about 27); 80 um2: sigma dVT 0.62 mV, the pair is the floor of the offset} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=20u
l=4u}
C {lab_pin.sym} 620 370 0 0 {name=l28 sig_type=std_logic lab=f2}
C {lab_pin.sym} 580 400 0 1 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 430 0 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 400 0 0 {name=l31 sig_type=std_logic lab=vss}
T {input (+), matched to M1; o1 falls when inp rises} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M3
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=3
w=2u
l=8u}
C {lab_pin.sym} 1020 430 0 0 {name=l32 sig_type=std_logic lab=f1}
C {lab_pin.sym} 980 400 0 1 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 370 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {fold source 1.5 uA = 1 uA pair + 0.5 uA cascode branch; 48 um2, W/L 1/4 (gm/Id about 8.5): refers 0.21 mV sigma} 1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M4
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=3
w=2u
l=8u}
C {lab_pin.sym} 1420 430 0 0 {name=l36 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1380 400 0 1 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 370 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {fold source, matched to M3 (its gate on the bias line vbp, out of the signal path)} 1460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M3C
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
C {lab_pin.sym} 220 630 0 0 {name=l40 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 600 0 1 {name=l41 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 220 570 0 0 {name=l42 sig_type=std_logic lab=f1}
C {lab_pin.sym} 220 600 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {PMOS cascode 0.5 uA, wide for a low Vsg: keeps M3 saturated} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M4C
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
C {lab_pin.sym} 620 630 0 0 {name=l44 sig_type=std_logic lab=o1}
C {lab_pin.sym} 580 600 0 1 {name=l45 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 620 570 0 0 {name=l46 sig_type=std_logic lab=f2}
C {lab_pin.sym} 620 600 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {PMOS cascode, output side} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M9C
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=2u}
C {lab_pin.sym} 1020 570 0 0 {name=l48 sig_type=std_logic lab=a}
C {lab_pin.sym} 980 600 0 1 {name=l49 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1020 630 0 0 {name=l50 sig_type=std_logic lab=s9}
C {lab_pin.sym} 1020 600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {NMOS cascode of the mirror, wide for a low Vgs} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M10C
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=2u}
C {lab_pin.sym} 1420 570 0 0 {name=l52 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1380 600 0 1 {name=l53 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1420 630 0 0 {name=l54 sig_type=std_logic lab=s10}
C {lab_pin.sym} 1420 600 0 0 {name=l55 sig_type=std_logic lab=vss}
T {NMOS cascode, output side} 1460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M9
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=8u}
C {lab_pin.sym} 220 770 0 0 {name=l56 sig_type=std_logic lab=s9}
C {lab_pin.sym} 180 800 0 1 {name=l57 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 830 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l59 sig_type=std_logic lab=vss}
T {mirror bottom, LV cascode mirror; W/L 1/16 in strong inversion (gm/Id 8.5, gm9/gm1 0.16): 0.44 mV sigma; its gate is the signal path, so small area: the mirror pole stays near 9 MHz} 260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M10
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=8u}
C {lab_pin.sym} 620 770 0 0 {name=l60 sig_type=std_logic lab=s10}
C {lab_pin.sym} 580 800 0 1 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 830 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l63 sig_type=std_logic lab=vss}
T {mirror bottom, output side} 660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MB1A
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=2u}
C {lab_pin.sym} 1020 770 0 0 {name=l64 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 800 0 1 {name=l65 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 830 0 0 {name=l66 sig_type=std_logic lab=mb1m}
C {lab_pin.sym} 1020 800 0 0 {name=l67 sig_type=std_logic lab=vss}
T {bias branch 1 uA for the fold sources} 1060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MB1B
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=2u}
C {lab_pin.sym} 1420 770 0 0 {name=l68 sig_type=std_logic lab=mb1m}
C {lab_pin.sym} 1380 800 0 1 {name=l69 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1420 830 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l71 sig_type=std_logic lab=vss}
T {lower half of the stack} 1460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MBP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=2
w=2u
l=8u}
C {lab_pin.sym} 220 1030 0 0 {name=l72 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 1000 0 1 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 970 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {fold-source diode, 1 uA: m=2 of the M3 unit, so M3/M4 (m=3) carry 1.5 uA} 260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MB2A
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.15u
l=2u}
C {lab_pin.sym} 620 970 0 0 {name=l76 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 580 1000 0 1 {name=l77 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 1030 0 0 {name=l78 sig_type=std_logic lab=mb2m}
C {lab_pin.sym} 620 1000 0 0 {name=l79 sig_type=std_logic lab=vss}
T {bias branch 0.5 uA for the PMOS cascode gate} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MB2B
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.15u
l=2u}
C {lab_pin.sym} 1020 970 0 0 {name=l80 sig_type=std_logic lab=mb2m}
C {lab_pin.sym} 980 1000 0 1 {name=l81 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 1030 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l83 sig_type=std_logic lab=vss}
T {lower half of the stack} 1060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MBPC
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=4u}
C {lab_pin.sym} 1420 1030 0 0 {name=l84 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 1000 0 1 {name=l85 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1420 970 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1000 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {W/L 1/8: sets M3 Vsd about 0.23 V (tt) above its Vdsat 0.21 V; at ff 0.30 against 0.26, and M4C still saturated} 1460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MBN
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=8u}
C {lab_pin.sym} 220 1230 0 0 {name=l88 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 180 1200 0 1 {name=l89 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 1170 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {bias branch 0.5 uA for the NMOS cascode gate (m=1 of the M3 unit)} 260 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MBNC
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=12u}
C {lab_pin.sym} 620 1170 0 0 {name=l92 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 580 1200 0 1 {name=l93 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 620 1230 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l95 sig_type=std_logic lab=vss}
T {W/L 1/40: vbnc sets M9 Vds about 0.29 V (tt) above its Vdsat 0.22 V} 660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M6
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=3u
l=1u}
C {lab_pin.sym} 1020 1230 0 0 {name=l96 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 1200 0 1 {name=l97 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1020 1170 0 0 {name=l98 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1020 1200 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {output stage 4.5 uA, W/L 3: gm about 50 uS, and its Vsg keeps o1 low enough at ff that M4C stays saturated} 1060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MH1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u}
C {lab_pin.sym} 1420 1230 0 0 {name=l100 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1380 1200 0 1 {name=l101 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1420 1170 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {hold switch: cuts the output source, a few mV drop when on} 1460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M7A
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1.35u
l=2u}
C {lab_pin.sym} 220 1370 0 0 {name=l104 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 1400 0 1 {name=l105 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 1430 0 0 {name=l106 sig_type=std_logic lab=m7m}
C {lab_pin.sym} 220 1400 0 0 {name=l107 sig_type=std_logic lab=vss}
T {output sink 4.5 uA = 4.5x ib, two-stack: output resistance, low leakage} 260 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M7B
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1.35u
l=2u}
C {lab_pin.sym} 620 1370 0 0 {name=l108 sig_type=std_logic lab=m7m}
C {lab_pin.sym} 580 1400 0 1 {name=l109 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 1430 0 0 {name=l110 sig_type=std_logic lab=s7}
C {lab_pin.sym} 620 1400 0 0 {name=l111 sig_type=std_logic lab=vss}
T {lower half of the output sink stack} 660 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MH2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u}
C {lab_pin.sym} 1020 1370 0 0 {name=l112 sig_type=std_logic lab=s7}
C {lab_pin.sym} 980 1400 0 1 {name=l113 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1020 1430 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l115 sig_type=std_logic lab=vss}
T {hold switch: cuts the output sink, a few mV drop when on} 1060 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MIP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.3u}
C {lab_pin.sym} 1420 1430 0 0 {name=l116 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1380 1400 0 1 {name=l117 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1420 1370 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1400 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {hold inverter, small and slow is enough} 1460 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MIN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.15u
l=0.13u}
C {lab_pin.sym} 220 1570 0 0 {name=l120 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 180 1600 0 1 {name=l121 sig_type=std_logic lab=hold}
C {lab_pin.sym} 220 1630 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l123 sig_type=std_logic lab=vss}
T {hold inverter, minimum NMOS: lowest off leakage} 260 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RZ
model=rppd
spiceprefix=X
body=vss
b=0
m=1
w=0.5u
l=110u}
C {lab_pin.sym} 600 1570 0 0 {name=l124 sig_type=std_logic lab=o1}
C {lab_pin.sym} 600 1630 0 0 {name=l125 sig_type=std_logic lab=z}
T {nulling resistor about 57 kohm (0.5u x 110u): Miller zero in the left half plane near the output pole into PG; at 36 kohm ff had 47.5 deg, at 57 kohm 64.3 (loop)} 660 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1600 0 0 {name=CC
model=cap_cmim
spiceprefix=X
m=1
w=28u
l=28u}
C {lab_pin.sym} 1000 1570 0 0 {name=l126 sig_type=std_logic lab=z}
C {lab_pin.sym} 1000 1630 0 0 {name=l127 sig_type=std_logic lab=out}
T {Miller cap about 1.2 pF (28 x 28 um): UGF = gm1 / 2 pi Cc about 3.2 MHz at tt, 3.6 at ff (gm1 doubled with the tail)} 1060 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MRP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.66u
l=1u}
C {lab_pin.sym} 1420 1630 0 0 {name=l128 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 1380 1600 0 1 {name=l129 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 1420 1570 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1600 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {replica of M6 at 1/4.5: at 1 uA its gate is the o1 at which M6 matches the 4.5 uA sink} 1460 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MRNA
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=2u}
C {lab_pin.sym} 220 1770 0 0 {name=l132 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 180 1800 0 1 {name=l133 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 1830 0 0 {name=l134 sig_type=std_logic lab=mrm}
C {lab_pin.sym} 220 1800 0 0 {name=l135 sig_type=std_logic lab=vss}
T {1 uA into the replica, a 1:1 copy of ib} 260 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MRNB
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=2u}
C {lab_pin.sym} 620 1770 0 0 {name=l136 sig_type=std_logic lab=mrm}
C {lab_pin.sym} 580 1800 0 1 {name=l137 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 1830 0 0 {name=l138 sig_type=std_logic lab=mrs}
C {lab_pin.sym} 620 1800 0 0 {name=l139 sig_type=std_logic lab=vss}
T {lower half of the stack} 660 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MRNS
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 1020 1770 0 0 {name=l140 sig_type=std_logic lab=mrs}
C {lab_pin.sym} 980 1800 0 1 {name=l141 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1020 1830 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l143 sig_type=std_logic lab=vss}
T {the replica draws only while held} 1060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MHCN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 1420 1770 0 0 {name=l144 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1380 1800 0 1 {name=l145 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1420 1830 0 0 {name=l146 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 1420 1800 0 0 {name=l147 sig_type=std_logic lab=vss}
T {while held o1 is clamped to the balanced level, so Cc keeps o1 - out ready for release} 1460 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MHCP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 220 2030 0 0 {name=l148 sig_type=std_logic lab=o1}
C {lab_pin.sym} 180 2000 0 1 {name=l149 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 220 1970 0 0 {name=l150 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 220 2000 0 0 {name=l151 sig_type=std_logic lab=vdd}
T {transmission gate, PMOS side} 260 1980 0 0 0.2 0.2 {}
