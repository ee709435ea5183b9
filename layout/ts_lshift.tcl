# ts_lshift: the tap on a ring node, drawn from the kit's own device generators.
# Run from the project's root (make layout); writes build/layout/ts_lshift/ts_lshift.mag and
# build/layout/ts_lshift.gds. Sizes are design/xschem/ts_lshift.sch's.
#
# Floorplan (um): one column a stage, its NMOS (origin y 0, gate contact up) under its PMOS (origin
# y 7.2, gate contact down), the two drains joined by a Metal2 column straight across the channel
# between the rows and the gates brought into the channel on a Metal3 column 0.5 um left of the
# device; stages are joined by Metal4 jumpers on five rows of the channel (r1..r5). Every wire of
# a switching node stays within its few neighbouring columns: the tap's devices are small (0.15 to
# 1 um) and the ring's edge reaches out only through CC, so a long track would slow a1 and x (a
# first cut on long tracks across the block put 13.6 fF on a1 and never switched at tt).
# Left to right: CVT and CC (cap_cmim) at the left; the bias gate (MTN/MTP), the replica of INV1
# (MNR/MPR), INV1, INV2, INV3 under the vmid rail in an n-well on vmid; MNE1 under the wells' gap;
# the level shifter's halves, MNE2, the output and dummy inverters, MNE3 and the en inverter,
# their PMOS under the vdd rail in an n-well on vdd.

set out build/layout/ts_lshift
file mkdir $out
foreach f [glob -nocomplain $out/*.mag] { file delete $f }
source layout/draw.tcl
cd $out

box 0 0 0 0
load ts_lshift -silent
snap internal
set editcell ts_lshift

# ---- drawing helpers: layout/draw.tcl (rect, pad, vias, topvia, device, label_on) ----------

set yP 7.2
set yvss -2.0
set ytop 9.0
# the channel's Metal4 rows
array set row {1 2.0 2 2.8 3 3.6 4 4.4 5 5.2}

# Column offset of a device's drain and source from its centre (the generator draws a 0.15 um
# wide device as a dogbone, its contacts 0.03 um further out).
proc dx {w l} { return [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}] }

# One device with its centre at (x, y): NMOS (s = 1) with its gate contact up, PMOS (s = -1)
# down, both towards the channel. Metal1 grown on both contacts away from the channel: a narrow
# device's own contact Metal1 is under the minimum area (M1.d). The gate: no Via1 on the
# generator's contact (at L 0.13 its Via1 and Metal2 come too close to the contacts', M2.b and
# V1.b); Metal1 rises 0.6 um from the contact into the channel and steps 0.5 um left, where Via1
# and Via2 bring it to Metal3. Returns the y of that gate via.
proc dev {kind name x y w l args} {
    global editcell
    if {$kind eq "n"} {
        device sg13_lv_nmos $name $x $y w $w l $l nf 1 topc 1 botc 0 viagate 0 {*}$args
        set s 1
    } else {
        device sg13_lv_pmos $name $x $y w $w l $l nf 1 topc 0 botc 1 viagate 0
        set s -1
    }
    load $editcell
    set d [dx $w $l]
    foreach xc [list [expr {$x - $d}] [expr {$x + $d}]] {
        set ya [expr {$y - $s * ($w / 2.0 + 0.35)}]
        set yb [expr {$y - $s * ($w / 2.0 - 0.03)}]
        rect metal1 [expr {$xc - 0.15}] [expr {min($ya, $yb)}] [expr {$xc + 0.15}] [expr {max($ya, $yb)}]
        # a device drawn without the generator's Via1 on its contacts gets one on this Metal1
        if {[lsearch $args viasrc] >= 0} { vias $xc [expr {$y - $s * ($w / 2.0 + 0.2)}] 1 2 }
    }
    set yg [expr {$y + $s * ($w / 2.0 + 0.125)}]
    set yv [expr {$y + $s * ($w / 2.0 + 0.725)}]
    rect metal1 [expr {$x - 0.2}] [expr {min($yg, $yv)}] [expr {$x + 0.2}] [expr {max($yg, $yv)}]
    rect metal1 [expr {$x - 0.7}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
    vias [expr {$x - 0.5}] $yv 1 3
    return $yv
}
# A contact's Metal2 column from y0 to a rail at yr (Via1 onto the rail's Metal1).
proc to_rail {x y0 yr} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y0, $yr)}] [expr {$x + 0.1}] [expr {max($y0, $yr)}]
    vias $x $yr 1 2
}
# A Metal2 column (drain) from y0 to y1, and Via2 + Via3 onto row r.
proc col2 {x y0 y1 r} {
    global row
    rect metal2 [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}]
    if {$r > 0} { vias $x $row($r) 2 4 }
}
# A gate's Metal3 column from its via at yv to row r, Via3 there.
proc gate3 {x yv r} {
    global row
    rect metal3 [expr {$x - 0.1}] [expr {min($yv, $row($r))}] [expr {$x + 0.1}] [expr {max($yv, $row($r))}]
    vias $x $row($r) 3 4
}
# A Metal4 jumper on row r from x1 to x2.
proc jump {r x1 x2} {
    global row
    rect metal4 [expr {min($x1, $x2) - 0.2}] [expr {$row($r) - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$row($r) + 0.15}]
}

# ==== the stages ===========================================================================
# Rows: r1 vt, a1, enb; r2 x, a, en; r3 vmid, ab; r4 vss, q; r5 qb (each row's nets apart in x). In a column whose two gates differ, the NMOS gate's row is under the PMOS gate's. q and qb,
# the level shifter's slow nodes (its pull-ups are weak), keep to the four columns round the
# latch: their wiring sets how long the latch's crowbar current flows.

# An NMOS-over-PMOS column with its drains at xd: sizes, gate rows, drain row (0: none), the
# PMOS source's rail (top) and whether the NMOS source goes to vss (else it is left to the caller).
proc column {xd nname nw nl pname pw pl rn rp rd} {
    global yP yvss ytop
    set n [expr {$xd - [dx $nw $nl]}]
    set p [expr {$xd - [dx $pw $pl]}]
    set gn [dev n $nname $n 0 $nw $nl]
    set gp [dev p $pname $p $yP $pw $pl]
    to_rail [expr {$n - [dx $nw $nl]}] 0 $yvss
    to_rail [expr {$p - [dx $pw $pl]}] $yP $ytop
    col2 $xd 0 $yP $rd
    gate3 [expr {$n - 0.5}] $gn $rn
    gate3 [expr {$p - 0.5}] $gp $rp
    return [list [expr {$n - 0.5}] [expr {$p - 0.5}]]
}
# An NMOS alone (a pull-down to vss while en is low) with its drain at xd onto row rd.
proc pulldown {xd name rn rd} {
    global yvss row
    set n [expr {$xd - [dx 0.3 0.13]}]
    set gn [dev n $name $n 0 0.3 0.13]
    to_rail [expr {$n - [dx 0.3 0.13]}] 0 $yvss
    col2 $xd 0 $row($rd) $rd
    gate3 [expr {$n - 0.5}] $gn $rn
    return [expr {$n - 0.5}]
}

# c1, the bias gate from vt to x: MTN 0.15/2 (gate vmid) and MTP 0.3/2 (gate vss, body vmid): long
# L keeps R * CC above 50 ns. Both ends cross the channel: vt (left) on r1, x (right) on r2.
# MTN without the generator's Via1 on its contacts: at W 0.15 and L 2 its own contact Metal1
# comes within 0.15 um of its gate contact's (M1.b); Via1 sits on the grown Metal1 instead.
set x1 1.5
set gn [dev n xmtn $x1 0 0.15 2 viasrc 0 viadrn 0]
set gp [dev p xmtp $x1 $yP 0.3 2]
foreach {side r} {-1 1 1 2} {
    set xn [expr {$x1 + $side * [dx 0.15 2]}]
    set xp [expr {$x1 + $side * [dx 0.3 2]}]
    col2 $xn -0.275 $row(3) $r
    col2 $xp $row(3) $yP 0
    rect metal2 [expr {min($xn, $xp) - 0.1}] [expr {$row(3) - 0.1}] [expr {max($xn, $xp) + 0.1}] [expr {$row(3) + 0.1}]
}
gate3 [expr {$x1 - 0.5}] $gn 3
gate3 [expr {$x1 - 0.5}] $gp 4
set xc1s [expr {$x1 - [dx 0.15 2]}]
# c2, the replica of INV1 with its input on its output (vt): MNR 0.15/0.25, MPR 0.3/0.25, beside
# INV1 and in its orientation, so that vt tracks INV1's trip point
set xd2 4.6
lassign [column $xd2 xmnr 0.15 0.25 xmpr 0.3 0.25 1 1 1] g2
jump 1 $g2 $xd2
# c3, INV1 (x -> a1): MN1 0.15/0.25, MP1 0.5/0.25 on vmid; with CC in series the only load on the
# ring
set xd3 6.6
lassign [column $xd3 xmn1 0.15 0.25 xmp1 0.5 0.25 2 2 1] g3
# c4, INV2 (a1 -> a): MN2 0.3/0.13, MP2 0.6/0.13 on vmid
set xd4 8.4
lassign [column $xd4 xmn2 0.3 0.13 xmp2 0.6 0.13 1 1 2] g4
jump 1 $xd3 $g4
# c5, INV3 (a -> ab): MN3 0.5/0.13, MP3 1/0.13 on vmid
set xd5 10.2
lassign [column $xd5 xmn3 0.5 0.13 xmp3 1 0.13 2 2 3] g5
set xvmid1 [expr {$xd5 + 0.6}]
# c6, MNE1 0.3/0.13 (a) under the gap between the wells, then the level shifter right after INV2
# and INV3, so that a and ab (whose edges, with INV2 and INV3 on vmid, set how long the latch's
# crowbar current flows) stay short; MNE2 (ab) after it. MNE1..MNE3 hold the level shifter's
# inputs low while en is low, so that it draws no crowbar current whatever vmid does.
set xe1 [pulldown 12.0 xmne1 1 2]
# c7 and c8, the level shifter's halves, side by side: inputs MNL1/MNL2 2/0.13 (matched; gates a
# and ab), cross-coupled loads MPL1/MPL2 0.3/0.4 (matched, weak so that the NMOS wins)
set xd7 14.0
lassign [column $xd7 xmnl1 2 0.13 xmpl1 0.3 0.4 2 5 4] ga gqb
set xd8 16.0
lassign [column $xd8 xmnl2 2 0.13 xmpl2 0.3 0.4 3 4 5] gab
set xe2 [pulldown 18.0 xmne2 1 3]
# c10, the output inverter (q -> out): MNO 0.5/0.13, MPO 1/0.13 on vdd; out leaves its drain
# column above the PMOS on a Metal4 riser to the cell's top edge
set xd9 20.0
lassign [column $xd9 xmno 0.5 0.13 xmpo 1 0.13 4 4 0] gq
set yout [expr {$yP + 0.9}]
rect metal2 [expr {$xd9 - 0.1}] $yP [expr {$xd9 + 0.1}] $yout
vias $xd9 $yout 2 4
rect metal4 [expr {$xd9 - 0.15}] $yout [expr {$xd9 + 0.15}] [expr {$ytop + 1.2}]
# c11, the dummy inverter on qb (MND 0.5/0.13, MPD 1/0.13, as the output inverter loads q), its
# output qbd on its own drain column alone
set xd10 22.0
column $xd10 xmnd 0.5 0.13 xmpd 1 0.13 5 5 0
# c12, MNE3 0.3/0.13: qb low while en is low, which sets the latch (q high, out low)
set xd13 24.0
set xe3 [pulldown $xd13 xmne3 1 5]
# c13, the en inverter (en -> enb): MNI/MPI 0.3/0.13 on vdd
set xd11 26.0
lassign [column $xd11 xmni 0.3 0.13 xmpi 0.3 0.13 2 2 1] gen
set xvdd1 [expr {$xd11 + 0.6}]
set xright [expr {$xd11 + 1.0}]

# ==== jumpers ===============================================================================
jump 2 $xd4 $ga
jump 3 $xd5 18.0
jump 4 $xd7 $gq
jump 5 $gqb $xd13
jump 1 $xe1 $xd11
jump 2 $gen $xright

# ==== CVT (7 x 7 um, vt over vss) and CC (6.3 x 6.3 um, in over x) at the left =============
set yc 3.9
set xcc [expr {-3.5}]
set xg [expr {$xcc - 3.75 - 0.6 - 0.45 - 0.7}]
set xcv [expr {$xg - 5.2}]
device cap_cmim xcvt $xcv $yc w 7 l 7
device cap_cmim xcc $xcc $yc w 6.3 l 6.3
load ts_lshift
set xleft [expr {$xcv - 4.1}]
# CVT's bottom plate (vss) down to the rail on Metal5; its top plate (vt) on TopMetal1 right to
# TopVia1 between the caps, down to r1 and along r1 to c1's and c2's vt
rect metal5 [expr {$xcv - 1.0}] [expr {$yvss - 0.25}] [expr {$xcv + 1.0}] [expr {$yc - 4.0}]
vias $xcv $yvss 1 5
rect metal6 [expr {$xcv + 1.5}] [expr {$row(1) - 0.9}] [expr {$xg + 0.9}] [expr {$row(1) + 0.9}]
topvia $xg $row(1)
vias $xg $row(1) 4 5
jump 1 $xg $xd2
col2 $xc1s 0 0 1
# CC's bottom plate (x) on a Metal5 tab at its right, Via4 onto r2 and along r2 to c1's and
# c3's x; its top plate (in) on TopMetal1 straight up to the cell's top edge, where the port is
set xt [expr {$xcc + 3.15 + 0.9}]
rect metal5 [expr {$xcc + 3.0}] [expr {$row(2) - 0.3}] [expr {$xt + 0.3}] [expr {$row(2) + 0.3}]
vias $xt $row(2) 4 5
jump 2 $xt $g3
set yin [expr {$ytop + 1.2}]
rect metal6 [expr {$xcc - 0.9}] [expr {$yc + 1.0}] [expr {$xcc + 0.9}] [expr {$yin + 0.5}]

# vmid for MTN's gate: r3 to a Metal4 riser up to the vmid rail; vss for MTP's gate: r4 to a
# Metal5 riser down to the vss rail (it crosses r1 to r3 on Metal5)
set xv 3.1
jump 3 [expr {$x1 - 0.5}] $xv
rect metal4 [expr {$xv - 0.15}] $row(3) [expr {$xv + 0.15}] $ytop
vias $xv $ytop 1 4
set xs [expr {$xt + 1.3}]
jump 4 [expr {$x1 - 0.5}] $xs
vias $xs $row(4) 4 5
rect metal5 [expr {$xs - 0.2}] $yvss [expr {$xs + 0.2}] $row(4)
vias $xs $yvss 1 5

# ==== rails, wells, ties ====================================================================
rect metal1 $xleft [expr {$yvss - 0.25}] $xright [expr {$yvss + 0.25}]
rect psd [expr {$xleft + 0.4}] [expr {$yvss - 0.15}] [expr {$xright - 0.4}] [expr {$yvss + 0.15}]
rect psc [expr {$xleft + 0.5}] [expr {$yvss - 0.08}] [expr {$xright - 0.5}] [expr {$yvss + 0.08}]
# vmid: rail from the left edge over c1..c5, its n-well (bodies of MTP, MPR, MP1..MP3) tied under it
set xw0 -0.2
set xw1 [expr {$xvmid1 + 0.3}]
rect metal1 $xleft [expr {$ytop - 0.25}] $xw1 [expr {$ytop + 0.25}]
rect nwell $xw0 [expr {$yP - 0.8}] $xw1 [expr {$ytop + 0.6}]
rect nsd [expr {$xw0 + 0.4}] [expr {$ytop - 0.15}] [expr {$xw1 - 0.4}] [expr {$ytop + 0.15}]
rect nsc [expr {$xw0 + 0.5}] [expr {$ytop - 0.08}] [expr {$xw1 - 0.5}] [expr {$ytop + 0.08}]
# vdd: rail from the level shifter to the right edge, its n-well 2 um on from vmid's
set xv0 [expr {$xw1 + 2.0}]
rect metal1 $xv0 [expr {$ytop - 0.25}] $xright [expr {$ytop + 0.25}]
rect nwell $xv0 [expr {$yP - 0.8}] $xvdd1 [expr {$ytop + 0.6}]
rect nsd [expr {$xv0 + 0.4}] [expr {$ytop - 0.15}] [expr {$xvdd1 - 0.4}] [expr {$ytop + 0.15}]
rect nsc [expr {$xv0 + 0.5}] [expr {$ytop - 0.08}] [expr {$xvdd1 - 0.5}] [expr {$ytop + 0.08}]

# ==== ports, on metal at the cell's edge ====================================================
label_on metal1 [expr {$xleft + 0.2}] $yvss vss
label_on metal1 [expr {$xleft + 0.2}] $ytop vmid
label_on metal1 [expr {$xright - 0.2}] $ytop vdd
label_on metal4 [expr {$xright - 0.1}] $row(2) en
label_on metal4 $xd9 [expr {$ytop + 1.1}] out
label_on metal6 $xcc $yin in

select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write ../ts_lshift.gds
puts "ts_lshift: wrote $out/ts_lshift.mag and build/layout/ts_lshift.gds"
quit -noprompt
