# ts_start: the start-up kick, its detector, the power-down switches and the hold logic, drawn.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ts_start.tcl
# Writes build/layout/ts_start/ts_start.mag (with its subcells) and build/layout/ts_start.gds.
# Sizes are design/xschem/ts_start.sch's, device for device.
#
# Floorplan (um, origin at the lower left): one strip, the vss rail (substrate tie) at the bottom,
# the NMOS row with every diffusion's top at yNt, a channel of eight Metal3 tracks A..H (0.65 um
# pitch), the PMOS row with every diffusion's bottom at yPb, the vdd rail (n-well tie) at the top.
# Gates face the channel (NMOS contact on top, PMOS below), so that gates of one net join on a
# Metal1 band along the row. From left to right:
#   x 0..35   the detector: PMOS dummy, MPK/MPR (K R R K), MPA, dummy; under them MS, MN0, MN5
#   x 25..41  the kick's pre-bias: MN5S, MTN (NMOS), MPB, MTP, MPU (PMOS); under the right dummy the
#             power-down switches MDF, MDR, MDS, their drains down to their ports at the bottom edge
#   x 41..63  the logic, one column a gate at a 2 um pitch (PMOS over NMOS, a Metal1 gate column
#             between them)
# Wiring: a terminal reaches its net's track on a Metal2 stub (S/D) or a Metal1 gate column and a
# via stack (gates); tracks run on Metal3. Ports: ibs, ibk, pg on tracks at the left edge; en, hold
# at the right edge; vfast, vres, vslow on Metal2 at the bottom edge; vdd and vss on the rails. The
# inner net kick is labelled on its track (benches probe xstart.kick).

set out build/layout/ts_start
file mkdir $out
# start clean: stale subcells on disk would be read back in place of the new ones
foreach f [glob -nocomplain $out/*.mag] { file delete $f }
source layout/draw.tcl
cd $out

box 0 0 0 0
load ts_start -silent
snap internal
set editcell ts_start

# ---- drawing helpers: layout/draw.tcl (rect, pad, vias, topvia, device, label_on) ----------

# ---- rows and tracks ----------------------------------------------------------------------
set yNt 2.2                        ;# top of every NMOS diffusion (MN5's 2.4 um reach under the rail)
set yNg [expr {$yNt + 0.22}]       ;# NMOS gate contacts (the generator's, 0.14 to 0.3 um over)
set i 0
foreach t {A B C D E F G H} { set trk($t) [expr {$yNt + 0.9 + 0.65 * $i}]; incr i }
set yPb [expr {$trk(H) + 0.87}]    ;# bottom of every PMOS diffusion
set yPg [expr {$yPb - 0.22}]       ;# PMOS gate contacts
set yrail [expr {$yPb + 2.78}]     ;# vdd rail centre
set xR 63.3                        ;# right edge
set yB -0.4                        ;# bottom edge (MN5's gate end), where vfast, vres, vslow leave

# NMOS with its diffusion's top at yNt, PMOS with its bottom at yPb (the generator centres the
# device with one gate contact 0.095 um off the diffusion's centre)
proc nmos {name x w l args} {
    global yNt
    device sg13_lv_nmos $name $x [expr {$yNt - $w / 2.0 + 0.095}] w $w l $l nf 1 botc 0 viagate 0 {*}$args
}
proc pmos {name x w l args} {
    global yPb
    device sg13_lv_pmos $name $x [expr {$yPb + $w / 2.0 - 0.095}] w $w l $l nf 1 topc 0 viagate 0 {*}$args
}
# source/drain contact centres of an nf=1 device at x: x -+ (l/2 + 0.19)
proc cl {x l} { return [expr {$x - $l / 2.0 - 0.19}] }
proc cr {x l} { return [expr {$x + $l / 2.0 + 0.19}] }
# contact to a rail on Metal1 (NMOS down to vss, PMOS up to vdd)
proc tovss {xc w} { rect metal1 [expr {$xc - 0.13}] 0.25 [expr {$xc + 0.13}] [expr {$::yNt - $w / 2.0}] }
proc tovdd {xc w} { rect metal1 [expr {$xc - 0.13}] [expr {$::yPb + $w / 2.0}] [expr {$xc + 0.13}] $::yrail }
# A narrow device's contact with only a Via1 on it is under Metal1's minimum area (M1.d, 0.09 um2):
# Metal1 grows 0.35 um away from the gate side (dir -1 down, 1 up) where w is under 0.7 um.
proc mpad1 {xc yc w dir} {
    if {$w >= 0.7} { return }
    rect metal1 [expr {$xc - 0.13}] [expr {min($yc, $yc + 0.35 * $dir)}] [expr {$xc + 0.13}] [expr {max($yc, $yc + 0.35 * $dir)}]
}
# Metal2 stub from a contact (generator's Via1 on it) to track t, Via2 there
proc nstub {xc w t} {
    set y [set ::trk($t)]
    mpad1 $xc [expr {$::yNt - $w / 2.0}] $w -1
    rect metal2 [expr {$xc - 0.15}] [expr {$::yNt - $w / 2.0}] [expr {$xc + 0.15}] [expr {$y + 0.2}]
    vias $xc $y 2 3
}
proc pstub {xc w t} {
    set y [set ::trk($t)]
    mpad1 $xc [expr {$::yPb + $w / 2.0}] $w 1
    rect metal2 [expr {$xc - 0.15}] [expr {$y - 0.2}] [expr {$xc + 0.15}] [expr {$::yPb + $w / 2.0}]
    vias $xc $y 2 3
}
# Metal1 gate column from the NMOS or PMOS gate band at x to track t, via stack to Metal3 there
proc ngate {x t} {
    set y [set ::trk($t)]
    rect metal1 [expr {$x - 0.15}] $::yNg [expr {$x + 0.15}] $y
    vias $x $y 1 3
}
proc pgate {x t} {
    set y [set ::trk($t)]
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $::yPg
    vias $x $y 1 3
}
# Metal1 gate band (the row's gate contacts of one net joined)
proc nband {x1 x2} { rect metal1 $x1 [expr {$::yNt + 0.115}] $x2 [expr {$::yNt + 0.325}] }
proc pband {x1 x2} { rect metal1 $x1 [expr {$::yPb - 0.325}] $x2 [expr {$::yPb - 0.115}] }
# a track on Metal3 from x1 to x2
proc track {t x1 x2} {
    set y [set ::trk($t)]
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# ==== the detector (design review N1) =====================================================
# MPK (4u/4u, the diode on ibk) and MPR (4u/4u, its copy into kr) as one diffusion of four 2 um
# fingers, K R R K (common centroid): columns c0 and c4 ibk (MPK's drain), c1 and c3 vdd, c2 kr
# (MPR's drain). MPA (0.3u/4u) in the same row and orientation, then the dummies at both ends
# (2u/4u, gate, source and drain on vdd: shorted, LVS drops them, they keep the edges alike).
set xDL 3.2
set xA 14.95
set xMPA 26.7
set xDR 31.88
foreach {x name} [list $xDL xdum_l $xDR xdum_r] {
    pmos $name $x 2 4 viasrc 0 viadrn 0
    tovdd [cl $x 4] 2
    tovdd [cr $x 4] 2
    # gate to the rail on Metal2 over the device
    vias $x $yPg 1 2
    rect metal2 [expr {$x - 0.15}] $yPg [expr {$x + 0.15}] $yrail
    vias $x $yrail 1 2
}
device sg13_lv_pmos xmpkr $xA [expr {$yPb + 1.0 - 0.095}] w 2 l 4 nf 4 topc 0 viagate 0
for {set i 0} {$i <= 4} {incr i} { set c($i) [expr {$xA - 8.76 + 4.38 * $i}] }
tovdd $c(1) 2
tovdd $c(3) 2
# c0, c4 down to the gate band: MPK is the diode
foreach i {0 4} { rect metal1 [expr {$c($i) - 0.13}] [expr {$yPb - 0.2}] [expr {$c($i) + 0.13}] [expr {$yPb + 0.5}] }
pmos xmpa $xMPA 0.3 4 viadrn 0
tovdd [cl $xMPA 4] 0.3
# one ibk band under MPK, MPR and MPA; to track D at 12.7 (between c1 and c2) for the port
pband [expr {$c(0) - 0.13}] [expr {$xMPA + 1.94}]
pgate 12.7 D
pstub $c(2) 2 D                    ;# kr
pstub [cr $xMPA 4] 0.3 E           ;# ks

# MS (0.4u/15u, vfast against MPA's copy of ibk) under the detector's PMOS; MN0 and MN5 (the ibs
# mirror, 1u/2u and 2.4u/2u, 1 : 2.4) side by side right of it, MN0 the diode. MN5 stays one
# 2.4 um finger as in the schematic (two 1.2 um fingers gave 10 % less kick current: narrow-width
# effect); it reaches down through the vss rail, which crosses it on Metal2, so that the NMOS row
# is 1.2 um lower for everything else.
set xMS 8.5
set xMN0 18.18
set xMN5 21.36
nmos xms $xMS 0.4 15 viadrn 0
tovss [cl $xMS 15] 0.4
ngate 2.0 A                        ;# vfast
nstub [cr $xMS 15] 0.4 E           ;# ks
nmos xmn0 $xMN0 1 2 viasrc 0 viadrn 0
nmos xmn5 $xMN5 2.4 2 viasrc 0 viadrn 0
tovss [cl $xMN0 2] 1
nband [expr {$xMN0 - 0.9}] [expr {$xMN5 + 0.9}]
set x [cr $xMN0 2]
rect metal1 [expr {$x - 0.13}] [expr {$yNt - 0.5}] [expr {$x + 0.13}] [expr {$yNt + 0.325}]
ngate 18.2 C                       ;# ibs

# ==== the kick's pre-bias branch ============================================================
# MN5S (1u/0.13u) switches MN5's current into MPB (1u/2u, the diode on vpb); MTN and MTP (1u/0.13u
# each) pass vpb to PG in the kick; MPU (1u/0.13u) pulls PG to vdd in power-down.
set xMN5S 23.6
set xMTN 24.8
nmos xmn5s $xMN5S 1 0.13 viadrn 0
nmos xmtn $xMTN 1 0.13 viadrn 0
# nk: MN5 to MN5S; vpb: MN5S to MTN, on Metal1 over the contacts
rect metal1 [expr {[cr $xMN5 2] - 0.13}] [expr {$yNt - 0.7}] [expr {[cl $xMN5S 0.13] + 0.13}] [expr {$yNt - 0.3}]
rect metal1 [expr {[cr $xMN5S 0.13] - 0.13}] [expr {$yNt - 0.7}] [expr {[cl $xMTN 0.13] + 0.13}] [expr {$yNt - 0.3}]
nband [expr {$xMN5S - 0.215}] [expr {$xMTN + 1.0}]
ngate [expr {$xMTN + 0.85}] F      ;# kick
nstub [cr $xMN5S 0.13] 1 C         ;# vpb
nstub [cr $xMTN 0.13] 1 B          ;# pg
set xMPB 36.06
set xMTP 38.16
set xMPU 39.36
pmos xmpb $xMPB 1 2 viadrn 0
pmos xmtp $xMTP 1 0.13 viasrc 0 viadrn 0
pmos xmpu $xMPU 1 0.13 viasrc 0
tovdd [cl $xMPB 2] 1
tovdd [cr $xMPU 0.13] 1
# MPB's drain down to its own gate
set x [cr $xMPB 2]
rect metal1 [expr {$x - 0.13}] [expr {$yPb - 0.325}] [expr {$x + 0.13}] [expr {$yPb + 0.5}]
pband [expr {$xMPB - 0.94}] [expr {$x + 0.13}]
# vpb MPB to MTP, pg MTP to MPU, on Metal1 over the contacts
rect metal1 [expr {[cr $xMPB 2] - 0.13}] [expr {$yPb + 0.3}] [expr {[cl $xMTP 0.13] + 0.13}] [expr {$yPb + 0.7}]
rect metal1 [expr {[cr $xMTP 0.13] - 0.13}] [expr {$yPb + 0.3}] [expr {[cl $xMPU 0.13] + 0.13}] [expr {$yPb + 0.7}]
pstub [cr $xMPB 2] 1 C             ;# vpb
pgate $xMTP G                      ;# kickb
pstub [cl $xMPU 0.13] 1 B          ;# pg
pband [expr {$xMPU - 0.215}] 40.26
pgate 40.06 C                      ;# offb

# ==== the logic: one column a gate, 2 um pitch ============================================
# Each column: PMOS (0.6u/0.3u) over NMOS (0.3u or 0.6u/0.3u), a Metal1 gate column between their
# gate contacts, the input from its track on a tab left of the column; left contacts to the rails
# (except a series PMOS's), the output on a Metal2 column over both right contacts.
# args: x, PMOS name and w (or ""), NMOS name and w (or ""), input track, output track,
#       pleft: vdd or "" (series PMOS), out: both (column over both), n (NMOS only), p (PMOS only)
proc column {x pn wp nn wn tin tout pleft out} {
    set l 0.3
    set xl [cl $x $l]
    set xr [cr $x $l]
    set yin [set ::trk($tin)]
    if {$pn ne ""} {
        # the generator's Via1 on the right contact where the output leaves on Metal2, and on the
        # left one too for MPRS (its left contact is kr)
        if {$out eq "p" && $pleft eq ""} {
            pmos $pn $x $wp $l
        } elseif {$out in {both p}} { pmos $pn $x $wp $l viadrn 0 } else { pmos $pn $x $wp $l viasrc 0 viadrn 0 }
        if {$pleft eq "vdd"} { tovdd $xl $wp }
    }
    if {$nn ne ""} {
        if {$out in {both n}} { nmos $nn $x $wn $l viadrn 0 } else { nmos $nn $x $wn $l viasrc 0 viadrn 0 }
        tovss $xl $wn
    }
    # gate column and input tab
    set ylo [expr {$nn ne "" ? $::yNg : $yin - 0.2}]
    set yhi [expr {$pn ne "" ? $::yPg : $yin + 0.2}]
    rect metal1 [expr {$x - 0.15}] $ylo [expr {$x + 0.15}] $yhi
    rect metal1 [expr {$x - 0.8}] [expr {$yin - 0.2}] [expr {$x + 0.15}] [expr {$yin + 0.2}]
    vias [expr {$x - 0.6}] $yin 1 3
    if {$tout eq ""} { return }
    set yo [set ::trk($tout)]
    switch $out {
        both { mpad1 $xr [expr {$::yNt - $wn / 2.0}] $wn -1
               mpad1 $xr [expr {$::yPb + $wp / 2.0}] $wp 1
               rect metal2 [expr {$xr - 0.15}] [expr {$::yNt - $wn / 2.0}] [expr {$xr + 0.15}] [expr {$::yPb + $wp / 2.0}]
               vias $xr $yo 2 3 }
        n    { nstub $xr $wn $tout }
        p    { pstub $xr $wp $tout }
    }
}
set x0 42.0
foreach {k pn wp nn wn tin tout pleft out} {
    0  xmpc1 0.6 xmnc1 0.6 B H vdd both
    1  xmpd1 0.6 xmnd1 0.3 H C vdd both
    2  xmku  0.3 ""    0   B E vdd p
    3  xmpe1 0.6 xmne1 0.3 E C vdd both
    4  xmprs 0.6 ""    0   C E ""  p
    5  xmpf1 0.6 xmnf1 0.3 C F vdd n
    6  xmpf2 0.6 xmnf2 0.3 H F ""  both
    7  xmpg1 0.6 xmng1 0.3 F G vdd both
    8  xmph1 0.6 xmnh1 0.3 F C vdd n
    9  xmph2 0.6 xmnh2 0.3 H C ""  both
    10 xmpj1 0.6 xmnj1 0.3 C D vdd both
} {
    set xk($k) [expr {$x0 + 2.0 * $k}]
    column $xk($k) $pn $wp $nn $wn $tin $tout $pleft $out
}
# The power-down switches MDF, MDR, MDS (0.6u/0.3u, gates on off) in the NMOS row under the right
# dummy, clear of MPA's ks stub (x 28.9): vfast also to track A, each drain down to its port.
foreach {x name t} {30.2 xmdf A 32.2 xmdr "" 34.2 xmds ""} {
    column $x "" 0 $name 0.6 H $t "" n
    set xd [cr $x 0.3]
    mpad1 $xd [expr {$yNt - 0.3}] 0.6 -1
    rect metal2 [expr {$xd - 0.15}] $yB [expr {$xd + 0.15}] [expr {$yNt - 0.3}]
    set xpd($name) $xd
}
# MKU (en, pulls ks up in power-down): the column above drew its gate and drain (p)
# MPRS (ksb, closes MPR's copy onto ks in the kick): its left contact is kr, to track D
pstub [cl $xk(4) 0.3] 0.6 D
# series PMOS nodes on Metal1 over the contacts: x5 (MPF1 to MPF2), x6 (MPH1 to MPH2)
foreach k {5 8} {
    rect metal1 [expr {[cr $xk($k) 0.3] - 0.15}] [expr {$yPb + 0.1}] [expr {[cl $xk([expr {$k + 1}]) 0.3] + 0.15}] [expr {$yPb + 0.5}]
}

# ==== tracks (Metal3), two or more nets a track where their spans do not meet ===============
track A 1.8 [expr {$xpd(xmdf) + 0.2}]                              ;# vfast: MS's gate, MDF
track B 0 [cr $xMPU 0.13]          ;# pg: MTN, MPU (MTP through MPU's left contact), port
track B [expr {$xk(0) - 0.8}] $xR  ;# en: MPC1/MNC1, MKU, port
track C 0 18.4                     ;# ibs: MN0's gate, port
track C [expr {[cr $xMN5S 0.13] - 0.2}] [expr {[cr $xMPB 2] + 0.2}]   ;# vpb
track C 39.86 [expr {[cr $xk(1) 0.3] + 0.2}]                         ;# offb
track C [expr {[cr $xk(3) 0.3] - 0.2}] [expr {$xk(5) - 0.4}]         ;# ksb
track C [expr {[cr $xk(8) 0.3] - 0.2}] [expr {$xk(10) - 0.4}]        ;# holdb
track D 0 12.9                     ;# ibk, port
track D [expr {$c(2) - 0.2}] [expr {[cl $xk(4) 0.3] + 0.2}]          ;# kr
track D [expr {[cr $xk(10) 0.3] - 0.2}] $xR                          ;# hold
track E [expr {[cr $xMS 15] - 0.2}] [expr {[cr $xk(4) 0.3] + 0.2}]   ;# ks
track F [expr {$xMTN + 0.65}] [expr {$xk(8) - 0.4}]                 ;# kick
track G 37.96 [expr {[cr $xk(7) 0.3] + 0.2}]                         ;# kickb
track H 29.4 [expr {$xk(9) - 0.4}]                                  ;# off

# ==== rails and ties ========================================================================
# vss: Metal1 rail over a substrate tie along the whole strip; vdd: rail over the n-well tie.
# The n-well holds every PMOS (all bodies on vdd, as the schematic gives them).
# MN5's diffusion (x 20.0 .. 22.7) reaches under the rail: the rail's Metal1 stops short of its
# drain contact and crosses on Metal2; the substrate tie stops 0.4 um from it.
set xs [cl $xMN5 2]
set xd [cr $xMN5 2]
rect metal1 0 0 [expr {$xs + 0.13}] 0.5
rect metal1 [expr {$xd + 0.45}] 0 $xR 0.5
rect metal2 [expr {$xs - 0.3}] 0.05 [expr {$xd + 0.75}] 0.45
vias [expr {$xs - 0.1}] 0.25 1 2
vias [expr {$xd + 0.65}] 0.25 1 2
foreach {a b} [list 0.3 [expr {$xs - 0.25 - 0.4}] [expr {$xd + 0.15 + 0.4}] [expr {$xR - 0.3}]] {
    rect psd $a 0.1 $b 0.4
    rect psc [expr {$a + 0.1}] 0.17 [expr {$b - 0.1}] 0.33
}
rect nwell 0.3 [expr {$yPb - 0.7}] [expr {$xR - 0.3}] [expr {$yrail + 0.55}]
rect metal1 0 [expr {$yrail - 0.25}] $xR [expr {$yrail + 0.25}]
rect nsd 0.6 [expr {$yrail - 0.15}] [expr {$xR - 0.6}] [expr {$yrail + 0.15}]
rect nsc 0.7 [expr {$yrail - 0.08}] [expr {$xR - 0.7}] [expr {$yrail + 0.08}]

# ==== ports (schematic order: vdd vss en pg vfast vres vslow ibs ibk hold) and kick ==========
label_on metal1 0.2 $yrail vdd
label_on metal1 0.2 0.25 vss
label_on metal3 [expr {$xR - 0.15}] $trk(B) en
label_on metal3 0.15 $trk(B) pg
label_on metal2 $xpd(xmdf) [expr {$yB + 0.15}] vfast
label_on metal2 $xpd(xmdr) [expr {$yB + 0.15}] vres
label_on metal2 $xpd(xmds) [expr {$yB + 0.15}] vslow
label_on metal3 0.15 $trk(C) ibs
label_on metal3 0.15 $trk(D) ibk
label_on metal3 [expr {$xR - 0.15}] $trk(D) hold
# kick: an inner net, labelled (not a port) so that the extraction keeps its name
box 40um [expr {$trk(F)}]um 40um [expr {$trk(F)}]um
label kick FreeSans 0.2um 0 0 0 c metal3

select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write ../ts_start.gds
puts "ts_start: wrote $out/ts_start.mag and build/layout/ts_start.gds"
quit -noprompt
