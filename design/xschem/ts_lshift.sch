v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ts_lshift: AC-coupled self-biased isolation inverter on vmid, level shifter to VDD, output buffer} -200 -300 0 0 0.3 0.3 {}
T {the ring sees CC in series with INV1: a small, VDD-independent load; x is biased at the trip point vt of a replica of INV1, so the duty cycle does not depend on how vslow compares with vmid} -200 -275 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p2 lab=en}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vmid}
C {iopin.sym} -200 80 0 0 {name=p4 lab=in}
C {iopin.sym} -200 100 0 0 {name=p5 lab=out}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CC
model=cap_cmim
spiceprefix=X
m=1
w=6.3u
l=6.3u}
C {lab_pin.sym} 200 170 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 200 230 0 0 {name=l8 sig_type=std_logic lab=x}
T {60 fF coupling, about 10x the x node, so x keeps about 90 percent of the ring swing} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.15u
l=0.25u}
C {lab_pin.sym} 620 170 0 0 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} 580 200 0 1 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {isolation inverter INV1, small: with CC in series it is the only load the ring sees} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.25u}
C {lab_pin.sym} 1020 230 0 0 {name=l13 sig_type=std_logic lab=a1}
C {lab_pin.sym} 980 200 0 1 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 170 0 0 {name=l15 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1020 200 0 0 {name=l16 sig_type=std_logic lab=vmid}
T {INV1 pull-up, wider than the replica MPR: trip about 20 mV above vt cancels the bias gate offset, duty near 50 percent} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNR
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.15u
l=0.25u}
C {lab_pin.sym} 1420 170 0 0 {name=l17 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1380 200 0 1 {name=l18 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1420 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {replica of INV1 with input tied to output: vt = trip point of INV1 at this vmid and corner} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPR
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.25u}
C {lab_pin.sym} 220 430 0 0 {name=l21 sig_type=std_logic lab=vt}
C {lab_pin.sym} 180 400 0 1 {name=l22 sig_type=std_logic lab=vt}
C {lab_pin.sym} 220 370 0 0 {name=l23 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 220 400 0 0 {name=l24 sig_type=std_logic lab=vmid}
T {replica pull-up at the base P/N ratio, about 0.2 uA static} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MTN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.15u
l=2u}
C {lab_pin.sym} 620 370 0 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 400 0 1 {name=l26 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 620 430 0 0 {name=l27 sig_type=std_logic lab=vt}
C {lab_pin.sym} 620 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {bias transmission gate vt to x, NMOS half: MOhm range near vmid/2, long L keeps R*CC above 50 ns} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MTP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=2u}
C {lab_pin.sym} 1020 430 0 0 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 400 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 370 0 0 {name=l31 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1020 400 0 0 {name=l32 sig_type=std_logic lab=vmid}
T {PMOS half, 2x wide so up and down currents match and x centres on vt} 1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MN2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 1420 370 0 0 {name=l33 sig_type=std_logic lab=a}
C {lab_pin.sym} 1380 400 0 1 {name=l34 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1420 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {INV2 on vmid: sharpens a1 edges, drives MNL1 and INV3} 1460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.13u}
C {lab_pin.sym} 220 630 0 0 {name=l37 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 600 0 1 {name=l38 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 570 0 0 {name=l39 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 220 600 0 0 {name=l40 sig_type=std_logic lab=vmid}
T {INV2 pull-up} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN3
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u}
C {lab_pin.sym} 620 570 0 0 {name=l41 sig_type=std_logic lab=ab}
C {lab_pin.sym} 580 600 0 1 {name=l42 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 630 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {INV3 on vmid: complement for the level shifter} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP3
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u}
C {lab_pin.sym} 1020 630 0 0 {name=l45 sig_type=std_logic lab=ab}
C {lab_pin.sym} 980 600 0 1 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 570 0 0 {name=l47 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1020 600 0 0 {name=l48 sig_type=std_logic lab=vmid}
T {INV3 pull-up} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNL1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u}
C {lab_pin.sym} 1420 570 0 0 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 600 0 1 {name=l50 sig_type=std_logic lab=a}
C {lab_pin.sym} 1420 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {LS input: at vgs = vmid 0.5 V it must overpower MPL1 at vsg = VDD; W 1u -> 2u once drawn: with the drawn wiring on a, ab, q, qb the latch's crowbar ran 3.3 to 4 uA in each load at ss (tap 8.7 uA against 8), 4.7 uA with 2u} 1460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNL2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u}
C {lab_pin.sym} 220 770 0 0 {name=l53 sig_type=std_logic lab=qb}
C {lab_pin.sym} 180 800 0 1 {name=l54 sig_type=std_logic lab=ab}
C {lab_pin.sym} 220 830 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l56 sig_type=std_logic lab=vss}
T {LS input, matched to MNL1} 260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPL1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.4u}
C {lab_pin.sym} 620 830 0 0 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 580 800 0 1 {name=l58 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 770 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {LS cross-coupled load, weak (long) so the NMOS wins} 660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPL2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.4u}
C {lab_pin.sym} 1020 830 0 0 {name=l61 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 800 0 1 {name=l62 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 770 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {LS cross-coupled load, matched to MPL1} 1060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNO
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u}
C {lab_pin.sym} 1420 770 0 0 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 800 0 1 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 830 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l68 sig_type=std_logic lab=vss}
T {output inverter to VDD, drives one standard-cell input} 1460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPO
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u}
C {lab_pin.sym} 220 1030 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 1000 0 1 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 970 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {output inverter pull-up} 260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MND
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u}
C {lab_pin.sym} 620 970 0 0 {name=l73 sig_type=std_logic lab=qbd}
C {lab_pin.sym} 580 1000 0 1 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 1030 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l76 sig_type=std_logic lab=vss}
T {dummy inverter: loads qb as MNO/MPO load q, keeps LS edges symmetric} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MPD
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u}
C {lab_pin.sym} 1020 1030 0 0 {name=l77 sig_type=std_logic lab=qbd}
C {lab_pin.sym} 980 1000 0 1 {name=l78 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 970 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {dummy inverter pull-up} 1060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPI
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 1420 1030 0 0 {name=l81 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1380 1000 0 1 {name=l82 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 970 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1000 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {en inverter, minimum} 1460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MNI
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 220 1170 0 0 {name=l85 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 1200 0 1 {name=l86 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {en inverter pull-down} 260 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNE1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 620 1170 0 0 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 1200 0 1 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 1230 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {off: LS input a to vss, no LS crowbar whatever vmid does} 660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNE2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 1020 1170 0 0 {name=l93 sig_type=std_logic lab=ab}
C {lab_pin.sym} 980 1200 0 1 {name=l94 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 1230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {off: LS input ab to vss} 1060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNE3
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 1420 1170 0 0 {name=l97 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 1200 0 1 {name=l98 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 1230 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {off: sets the latch, q high, out low} 1460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=CVT
model=cap_cmim
spiceprefix=X
m=1
w=7u
l=7u}
C {lab_pin.sym} 200 1370 0 0 {name=l101 sig_type=std_logic lab=vt}
C {lab_pin.sym} 200 1430 0 0 {name=l102 sig_type=std_logic lab=vss}
T {75 fF: holds vt still against the bias gate current pulses} 260 1380 0 0 0.2 0.2 {}
