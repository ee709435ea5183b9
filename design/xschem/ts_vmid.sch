v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ts_vmid: replica-amplifier bias for the isolation inverters (paper eq. 8)} -200 -300 0 0 0.3 0.3 {}
T {vmid = vfast - Vgsn + Vgsp (vres = vfast at DC, held by the loop); NMOS pair replica on vfast, joined tails, PMOS source follower level shift} -200 -275 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p2 lab=en}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vfast}
C {iopin.sym} -200 80 0 0 {name=p4 lab=vres}
T {vres: kept in the port list so that the level above is unchanged; no device on it here (both replica gates on vfast, K3)} -200 -250 0 0 0.3 0.3 {}
C {iopin.sym} -200 100 0 0 {name=p5 lab=ibv}
C {iopin.sym} -200 120 0 0 {name=p6 lab=vmid}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNB
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=2u}
C {lab_pin.sym} 220 170 0 0 {name=l8 sig_type=std_logic lab=ibv}
C {lab_pin.sym} 180 200 0 1 {name=l9 sig_type=std_logic lab=ibv}
C {lab_pin.sym} 220 230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {ibv diode, about 1 uA in: long L for mirror accuracy} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNT
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=2u}
C {lab_pin.sym} 620 170 0 0 {name=l12 sig_type=std_logic lab=vs}
C {lab_pin.sym} 580 200 0 1 {name=l13 sig_type=std_logic lab=ibv}
C {lab_pin.sym} 620 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {tail 1:1, 1 uA: 0.5 uA per replica device as in the amp pair} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=4u}
C {lab_pin.sym} 1020 170 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 200 0 1 {name=l17 sig_type=std_logic lab=vfast}
C {lab_pin.sym} 1020 230 0 0 {name=l18 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1020 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {replica of the amp's (+) half, gate on vfast not vres: vres carries RO2's ripple through R1 (45 mV pp at ss, -20 C) and equals vfast at DC; 0.3/4 puts Vgsn in moderate inversion like MPF, so their tempcos cancel; long L against DIBL (drain at vdd)} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=4u}
C {lab_pin.sym} 1420 170 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 200 0 1 {name=l21 sig_type=std_logic lab=vfast}
C {lab_pin.sym} 1420 230 0 0 {name=l22 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1420 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {replica of the amp's (-) half, matched to MN1: the pair at 0.5 uA a device as in the amp} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNP
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=2u}
C {lab_pin.sym} 220 370 0 0 {name=l24 sig_type=std_logic lab=pb}
C {lab_pin.sym} 180 400 0 1 {name=l25 sig_type=std_logic lab=ibv}
C {lab_pin.sym} 220 430 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l27 sig_type=std_logic lab=vss}
T {0.5 uA into the PMOS mirror diode} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPD
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=2u}
C {lab_pin.sym} 620 430 0 0 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 400 0 1 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 370 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {PMOS mirror diode at 0.5 uA, long L for low VDD sensitivity} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPB
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=6
w=1u
l=2u}
C {lab_pin.sym} 1020 430 0 0 {name=l32 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 980 400 0 1 {name=l33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 370 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {follower bias m=6, 3 uA at ibv 1 uA (two taps had m=12, 6 uA): one tap draws 0.5 uA from vmid at tt, 1.2 uA at ff hot; MPF keeps 2.5x that or more; ts_vmid 5.0 uA at tt, 6.2 at ff 1.08 V 85 C, 7.4 at ff 1.32 V (budget 10)} 1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPF
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.5u}
C {lab_pin.sym} 1420 430 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 400 0 1 {name=l37 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1420 370 0 0 {name=l38 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1420 400 0 0 {name=l39 sig_type=std_logic lab=vmid}
T {source follower vmid = vs + Vsg, own well (no body effect); W 10u -> 4u as its current 5 -> 2.5 uA at tt (3 uA less the tap's 0.5): same current density, so Vsg = Vgsn at tt still (vmid - vfast +3 mV in ring_tap at tt)} 1460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPI
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 220 630 0 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 600 0 1 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 570 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {en inverter, minimum: drives three small gates} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNI
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 620 570 0 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 600 0 1 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 630 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l47 sig_type=std_logic lab=vss}
T {en inverter pull-down} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MNE
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 1020 570 0 0 {name=l48 sig_type=std_logic lab=ibv}
C {lab_pin.sym} 980 600 0 1 {name=l49 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 630 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {off: mirror gate to vss} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPE
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 1420 630 0 0 {name=l52 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 600 0 1 {name=l53 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 570 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {off: PMOS mirror gate to vdd} 1460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNO
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u}
C {lab_pin.sym} 220 770 0 0 {name=l56 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 180 800 0 1 {name=l57 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 830 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l59 sig_type=std_logic lab=vss}
T {off: vmid to vss} 260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CM
model=cap_cmim
spiceprefix=X
m=1
w=10u
l=10u}
C {lab_pin.sym} 600 770 0 0 {name=l60 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 600 830 0 0 {name=l61 sig_type=std_logic lab=vss}
T {about 150 fF against the tap's supply charge: vmid ripple about 28 mV pp with the tap switching (vfast itself 16 mV), small against the tap's swing} 660 780 0 0 0.2 0.2 {}
