# ts_core: the sensing core of bobtherm, drawn from the kit's own device generators.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ts_core.tcl
# Writes build/layout/ts_core/ts_core.mag (with its subcells) and build/layout/ts_core.gds.
#
# Floorplan (um, origin at the lower left of the ring array):
#   - ring5, drawn once: five inverters (NMOS 1.2/0.5, PMOS 2.4/0.5, one finger each), PMOS row
#     over NMOS row, wired on Metal1 to Metal3; 10.6 x 11.9 um.
#   - a 3 x 3 array of ring5 at a pitch of 13 x 13.2 um; RO1 is the centre cell, RO2 the eight
#     around it. Every cell carries the same Metal4 segments: one for each node n1..n5 and one
#     for its supply. RO2's segments join across the gaps and, at both sides of the array, onto
#     Metal5 verticals (n1..n5, vslow), so the ties are symmetric about the centre. RO1's
#     segments end short of its neighbours; a vss ring (Metal1 to Metal5) runs round RO1, and its
#     supply (vfast) and n1 (f1) leave on TopMetal1 over a vss Metal5 shield across row 2.
#   - above the array: C_slow (left), C_fast (centre, over RO1's exit),
#     MA/MB (16/2 each, two 8 um fingers, A B B A with dummies; right) with C_pg over them;
#     R1 (five 0.5 x 5 um rppd) to the right of the array, C_vres above it (design review K3).
# Sizes: the rings, MA/MB and 1/R1 are 4x the schematic design's, so that the rings' drive, and
# not the ties' wiring (about 45 fF on each of RO2's nodes), sets f_slow: with 0.3/0.6 um rings
# the drawn core ran at 25.5 MHz at tt against 50 MHz in the schematic.
# Layers: M1-M3 inside the rings, M4 row ties, M5 column ties and shield, TopMetal1 for RO1's exits
# and to the MIM top plates (the first terminal of each cap_cmim in design/ts_core.spice).

set out build/layout/ts_core
file mkdir $out
# start clean: stale subcells on disk would be read back in place of the new ones
foreach f [glob -nocomplain $out/*.mag] { file delete $f }
source layout/draw.tcl
cd $out

box 0 0 0 0
load ts_core -silent
snap internal

# ---- drawing helpers: layout/draw.tcl (rect, pad, vias, topvia, device, label_on) ----------

# ==== ring5: one five-stage ring ===========================================================
# Stage k (k = 1..5) at x = 1 + 2 (k - 1): NMOS (origin y 1.95) under PMOS (origin y 6.1), one
# finger each (W/L 1.2/0.5 and 2.4/0.5): a taller cell rather than two fingers, so that the cell
# keeps its 10.6 um width and the row ties their length; only the Metal5 verticals grow.
# Each device's right terminal is the stage output, its left terminal the source.
# Output column on Metal2 (x + 0.29 .. x + 0.59), gate column on Metal1 (x +- 0.23).
# n(k+1) strap on Metal2 at y 4.1; n1 feedback on Metal3 at y 3.3; each node rises on a Metal3
# stub to its row tie at y 4.5 (n1), 5.8, 7.1, 8.4, 9.7 (n4), where the array drops a Via3. The
# ties are 1.3 um apart and 0.2 um wide, in the order n1 n3 n5 n2 n4 (neighbours nearly in phase).
# Extracted wiring on each of RO2's nodes with the 0.3/0.6 um rings: about 60 fF with ties 0.3 um
# wide at 0.6 um, 37 to 43 fF at 1 um (f_slow 25.5 MHz at tt against 50 MHz in the schematic);
# the rings are 4x wider since, so that their drive, not the wiring, sets f_slow again. As drawn
# now: 43 to 48 fF a node (the Metal5 verticals are 5.4 um longer), f_slow 44.8 MHz at tt.
set editcell ring5
load ring5 -silent
set wn 1.2
set wp 2.4
set yN 1.95
set yP 6.1
set ys 4.1
set yf 3.3
# the generators' gate contacts: NMOS top one at yN + wn/2 + 0.045 .. + 0.16, PMOS bottom one
# at yP - wp/2 - 0.205 .. - 0.045; drain Metal2 from yN - wn/2 - 0.065 to yP + wp/2 + 0.065
set gN [expr {$wn / 2.0 + 0.045}]
set gP [expr {$wp / 2.0 + 0.045}]
set yrail [expr {$yP + $wp / 2.0 + 4.05}]
array set ytie {1 4.5 3 5.8 5 7.1 2 8.4 4 9.7}
for {set k 1} {$k <= 5} {incr k} {
    set x [expr {1.0 + 2.0 * ($k - 1)}]
    # NMOS W/L 1.2/0.5 and PMOS 2.4/0.5 as in design/xschem/ring5.sch; gate contact on the
    # side facing the other device only, no Via1 on gate or source (room for the columns).
    device sg13_lv_nmos xmn$k $x $yN w $wn l 0.5 nf 1 botc 0 viagate 0 viadrn 0
    device sg13_lv_pmos xmp$k $x $yP w $wp l 0.5 nf 1 topc 0 viagate 0 viadrn 0
    load ring5
    # gate column: NMOS gate contact up to PMOS gate contact
    rect metal1 [expr {$x - 0.23}] [expr {$yN + $gN}] [expr {$x + 0.23}] [expr {$yP - $gP}]
    # output column on Metal2, over both right terminals
    rect metal2 [expr {$x + 0.29}] [expr {$yN - $wn / 2.0 - 0.065}] [expr {$x + 0.59}] [expr {$yP + $wp / 2.0 + 0.065}]
    # sources to the rails on Metal1
    rect metal1 [expr {$x - 0.57}] 0.25 [expr {$x - 0.31}] [expr {$yN - 0.015}]
    rect metal1 [expr {$x - 0.57}] [expr {$yP - 0.135}] [expr {$x - 0.31}] [expr {$yrail + 0.25}]
    if {$k > 1} {
        # n(k) arrives from stage k-1 on a Metal2 strap; Via1 on a Metal1 tab left of the gate
        set xo [expr {$x - 2.0 + 0.29}]
        rect metal1 [expr {$x - 0.65}] [expr {$ys - 0.2}] [expr {$x + 0.23}] [expr {$ys + 0.2}]
        rect metal2 $xo [expr {$ys - 0.15}] [expr {$x - 0.25}] [expr {$ys + 0.15}]
        pad via1 [expr {$x - 0.45}] $ys 0.26
        # Metal3 stub of node n(k) up to its tie height
        set xs [expr {$x - 1.0}]
        rect metal3 [expr {$xs - 0.15}] [expr {$ys - 0.2}] [expr {$xs + 0.15}] [expr {$ytie($k) + 0.2}]
        pad via2 $xs $ys 0.26
    }
}
# n1: stage 5 output back to stage 1 gate on Metal3 at yf, and its stub at x 10
set x1 1.0
set x5 9.0
rect metal1 [expr {$x1 - 0.65}] [expr {$yf - 0.2}] [expr {$x1 + 0.23}] [expr {$yf + 0.2}]
vias [expr {$x1 - 0.45}] $yf 1 3
rect metal3 [expr {$x1 - 0.65}] [expr {$yf - 0.15}] [expr {$x5 + 1.15}] [expr {$yf + 0.15}]
pad via2 [expr {$x5 + 0.44}] $yf 0.26
rect metal3 [expr {$x5 + 0.85}] [expr {$yf - 0.15}] [expr {$x5 + 1.15}] [expr {$ytie(1) + 0.2}]
# rails: vss at the bottom over a substrate tie, vsup (y 11.35) at the top over an n-well tie;
# the n-well starts 0.5 um under the PMOS diffusion and ends 0.3 um over the rail
rect metal1 0 0 10.6 0.5
rect psd 0.3 0.1 10.3 0.4
rect psc 0.4 0.17 10.2 0.33
rect nwell 0 [expr {$yP - $wp / 2.0 - 0.4}] 10.0 [expr {$yrail + 0.55}]
rect metal1 0 [expr {$yrail - 0.25}] 10.0 [expr {$yrail + 0.25}]
rect nsd 0.3 [expr {$yrail - 0.15}] 9.7 [expr {$yrail + 0.15}]
rect nsc 0.4 [expr {$yrail - 0.08}] 9.6 [expr {$yrail + 0.08}]
# the cell's own port names (the array ties them)
load ring5
label_on metal1 0.2 0.25 vss
label_on metal1 0.2 $yrail vsup
label_on metal3 [expr {$x5 + 1.0}] $ytie(1) n1
for {set k 2} {$k <= 5} {incr k} {
    label_on metal3 [expr {2.0 * ($k - 1)}] $ytie($k) n$k
}

# ==== ts_core ==============================================================================
set editcell ts_core
load ts_core
set px 13.0
set py 13.2
# everything above the array sits U higher than in the first cut (rows of 8.5 um, cells of 7.2 um):
# 6 um for the cells of 9.2 um at 10.5 um, 8.1 um more for the 4x wider rings (11.9 at 13.2)
set U 14.1
set cw 10.6
# rows 0..2 bottom to top, columns 0..2 left to right; (1, 1) is RO1
for {set r 0} {$r < 3} {incr r} {
    for {set c 0} {$c < 3} {incr c} {
        box 0 0 0 0
        getcell ring5 child 0 0 parent [expr {$c * $px}]um [expr {$r * $py}]um
        identify [expr {($r == 1 && $c == 1) ? "xro1" : "xro2_${r}${c}"}]
    }
}
load ts_core
# Metal4 segments over every cell: the five node ties and the supply (y 11.35)
array set ytie {1 4.5 3 5.8 5 7.1 2 8.4 4 9.7 6 11.35}
set xl(1) -1.0; set xl(3) -1.8; set xl(5) -2.6; set xl(2) -3.4; set xl(4) -4.2; set xl(6) -5.0
set xmax [expr {2 * $px + $cw}]
for {set j 1} {$j <= 6} {incr j} { set xr($j) [expr {$xmax - $xl($j)}] }
# node stubs in cell coordinates: n1 at x 10, n2..n5 at 2, 4, 6, 8; supply stack at x 5.3
array set xstub {1 10.0 2 2.0 3 4.0 4 6.0 5 8.0 6 5.3}
for {set r 0} {$r < 3} {incr r} {
    set y0 [expr {$r * $py}]
    for {set j 1} {$j <= 6} {incr j} {
        set y [expr {$y0 + $ytie($j)}]
        set hw [expr {$j == 6 ? 0.2 : 0.1}]
        if {$r == 1} {
            # middle row: left cell and right cell reach the edges; RO1's own segment is apart
            rect metal4 $xl($j) [expr {$y - $hw}] [expr {$cw + 0.3}] [expr {$y + $hw}]
            rect metal4 [expr {$px - 0.3}] [expr {$y - $hw}] [expr {$px + $cw + 0.3}] [expr {$y + $hw}]
            rect metal4 [expr {2 * $px - 0.3}] [expr {$y - $hw}] $xr($j) [expr {$y + $hw}]
        } else {
            rect metal4 $xl($j) [expr {$y - $hw}] $xr($j) [expr {$y + $hw}]
        }
        # each cell's node stub (Via3) or supply (Via1 to Via3) up to its segment
        for {set c 0} {$c < 3} {incr c} {
            set x [expr {$c * $px + $xstub($j)}]
            if {$j == 6} { vias $x $y 1 4 } else { vias $x $y 3 4 }
        }
        # and onto the Metal5 verticals at both sides
        vias $xl($j) $y 4 5
        vias $xr($j) $y 4 5
    }
}
for {set j 1} {$j <= 6} {incr j} {
    set ylo [expr {$ytie($j) - 0.2}]
    set yhi [expr {2 * $py + $ytie($j) + 0.2}]
    if {$j == 6} { set ylo 1.54; set yhi [expr {$U + 26.45}] }
    rect metal5 [expr {$xl($j) - 0.2}] $ylo [expr {$xl($j) + 0.2}] $yhi
    rect metal5 [expr {$xr($j) - 0.2}] $ylo [expr {$xr($j) + 0.2}] $yhi
}
# RO1's exits (design review K4, N2): each rises on Metal5 inside RO1's own cell only, to a
# TopVia1 in the gap between rows 1 and 2 (y 25.6), and crosses row 2 on TopMetal1 over a vss
# Metal5 shield (drawn with RO1's vss ring below). Straight up across row 2 on Metal5 they coupled
# 1.85 fF to RO2's nets, which pulled RO2 0.12 % p-p at ss, -20 C. vfast leaves its supply
# segment at x 18.3, f1 its n1 segment at x 14.5 (TopMetal1 1.8 um wide, 2 um apart: TM1.b 1.64).
set xc1 $px
set yc1 $py
set xf1 [expr {$xc1 + 1.5}]
set xvf [expr {$xc1 + 5.3}]
set yexit 25.6
vias $xvf [expr {$yc1 + $ytie(6)}] 4 5
rect metal5 [expr {$xvf - 0.2}] [expr {$yc1 + $ytie(6) - 0.2}] [expr {$xvf + 0.2}] $yexit
topvia $xvf $yexit
vias $xf1 [expr {$yc1 + $ytie(1)}] 4 5
rect metal5 [expr {$xf1 - 0.2}] [expr {$yc1 + $ytie(1) - 0.2}] [expr {$xf1 + 0.2}] $yexit
topvia $xf1 $yexit
# f1 on TopMetal1 up to the top of row 2 (its port); vfast on up to C_fast's top plate
rect metal6 [expr {$xf1 - 0.9}] [expr {$yexit - 0.9}] [expr {$xf1 + 0.9}] [expr {$U + 26.0}]
rect metal6 [expr {$xvf - 0.9}] [expr {$yexit - 0.9}] [expr {$xvf + 0.9}] [expr {$U + 30.0}]
# vss: row rails joined across the row (substrate tie under them), side verticals, a top rail
for {set r 0} {$r < 3} {incr r} {
    set y0 [expr {$r * $py}]
    set xe [expr {$r == 0 ? 55.0 : $xmax + 0.8}]
    rect metal1 -0.8 $y0 $xe [expr {$y0 + 0.5}]
    # the tie only outside the ring cells, which hold their own (no partial overlap)
    foreach {a b} [list -0.6 0.0 10.6 12.7 23.6 25.7 36.6 [expr {$xe - 0.2}]] {
        rect psd $a [expr {$y0 + 0.1}] $b [expr {$y0 + 0.4}]
        rect psc [expr {$a + 0.1}] [expr {$y0 + 0.17}] [expr {$b - 0.1}] [expr {$y0 + 0.33}]
    }
}
rect metal1 -0.8 0 -0.3 [expr {$U + 25.1}]
rect metal1 [expr {$xmax + 0.3}] 0 [expr {$xmax + 0.8}] [expr {$U + 25.1}]
rect metal1 -0.8 [expr {$U + 24.6}] [expr {$xmax + 0.8}] [expr {$U + 25.1}]
# vss ring around RO1 (design review K4, N2), 0.4 um wide on Metal1 to Metal4 in the column gaps
# (x 11.6..12.0, 24.6..25.0) and over the row rails below and above it (y 13.2..13.6, 26.4..26.8),
# on Metal5 at the sides and below: RO1's wires saw RO2's n-wells, rails and node wires 2 to 8 um
# away across the gaps (the extraction's side halo is 8 um): about 0.9 fF in all, besides the exits.
set rx1 [expr {$px - 1.4}]
set rx2 [expr {$px + $cw + 1.4}]
set ry1 $py
set ry2 [expr {2 * $py + 0.4}]
foreach m {metal1 metal2 metal3 metal4} {
    rect $m $rx1 $ry1 [expr {$rx1 + 0.4}] $ry2
    rect $m [expr {$rx2 - 0.4}] $ry1 $rx2 $ry2
    rect $m $rx1 $ry1 $rx2 [expr {$ry1 + 0.4}]
    rect $m $rx1 [expr {$ry2 - 0.4}] $rx2 $ry2
}
foreach x [list [expr {$rx1 + 0.2}] [expr {$rx2 - 0.2}]] {
    foreach y [list [expr {$ry1 + 0.2}] [expr {($ry1 + $ry2) / 2.0}] [expr {$ry2 - 0.2}]] { vias $x $y 1 4 }
    vias $x [expr {$ry1 + 0.2}] 4 5
}
rect metal5 $rx1 $ry1 [expr {$rx1 + 0.4}] 26.7
rect metal5 [expr {$rx2 - 0.4}] $ry1 $rx2 26.7
rect metal5 $rx1 $ry1 $rx2 [expr {$ry1 + 0.4}]
# the exits' shield: vss Metal5 over row 2 from y 26.7 (0.6 um from the TopVia1 pads, M5.f) to
# 39.0 (under the top vss rail, 0.65 um from vfast's Via4 pad), x 5.0..28.0: 8.6 um past each
# TopMetal1 exit, the side halo; joined to the ring and to C_slow's and C_fast's vss stacks.
# It adds 2 to 3 fF to each of RO2's tied nodes (about 5 %), a third of what a shield over the
# whole row would add; 11.6..25.0 left f1 0.06 fF on vslow.
rect metal5 5.0 26.7 28.0 39.0

# ==== MA / MB: A B B A on one diffusion, a dummy on each side ============================
# W/L 16/2 each as design/ts_core.spice: two fingers of 8/2 (the generator's w is per finger),
# common centroid. Columns c0..c4 at x 32.24 + 2.38 i: c0 and c4 vfast (MA's drain), c1 and c3
# vdd, c2 vres (MB's drain). The dummies (one 8/2 finger each, own diffusion 0.5 um away) have
# gate, source and drain on vdd: shorted devices that LVS drops, there only to keep the edges alike.
# Fingers 8 um tall rather than eight fingers of 4 um: the block keeps its width beside R1.
set xm 37.0
set ym [expr {$U + 35.0}]
set wf 8.0
set hf [expr {$wf / 2.0}]
device sg13_lv_pmos xmab $xm $ym w $wf l 2 nf 4 viagate 0 viasrc 0 viadrn 0
foreach {side} {-1 1} {
    set xd($side) [expr {$xm + $side * 6.75}]
    device sg13_lv_pmos xmd$side $xd($side) $ym w $wf l 2 nf 1 viagate 0 viasrc 0 viadrn 0
}
load ts_core
rect nwell 28.3 [expr {$ym - $hf - 1.8}] 45.7 [expr {$ym + $hf + 1.0}]
for {set i 0} {$i <= 4} {incr i} { set col($i) [expr {$xm - 4.76 + 2.38 * $i}] }
# straps on Metal2 across the columns: vdd at ym - 0.6, vfast at ym, vres at ym + 0.6
set yvdd [expr {$ym - 0.6}]
set yvres [expr {$ym + 0.6}]
rect metal2 28.8 [expr {$yvdd - 0.15}] 47.3 [expr {$yvdd + 0.15}]
rect metal2 28.7 [expr {$ym - 0.15}] 42.0 [expr {$ym + 0.15}]
rect metal2 [expr {$xm - 0.2}] [expr {$yvres - 0.15}] 53.2 [expr {$yvres + 0.15}]
proc colvia {x y} { rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
foreach i {1 3} { colvia $col($i) $yvdd }
foreach i {0 4} { colvia $col($i) $ym }
colvia $col(2) $yvres
foreach side {-1 1} {
    colvia [expr {$xd($side) - 1.19}] $yvdd
    colvia [expr {$xd($side) + 1.19}] $yvdd
}
# gates of the four fingers (pg) joined over their top contacts
rect metal1 [expr {$xm - 4.55}] [expr {$ym + $hf + 0.14}] [expr {$xm + 4.55}] [expr {$ym + $hf + 0.6}]
# dummy gates (bottom contacts) down to a vdd strap over the n-well tie
set yb0 [expr {$ym - $hf - 1.3}]
rect metal1 28.8 $yb0 46.1 [expr {$yb0 + 0.4}]
rect nsd 29.2 [expr {$yb0 + 0.05}] 44.8 [expr {$yb0 + 0.35}]
rect nsc 29.3 [expr {$yb0 + 0.12}] 44.7 [expr {$yb0 + 0.28}]
foreach side {-1 1} {
    rect metal1 [expr {$xd($side) - 0.5}] [expr {$yb0 + 0.4}] [expr {$xd($side) + 0.5}] [expr {$ym - $hf - 0.14}]
}
rect metal2 45.5 $yb0 45.9 [expr {$yvdd + 0.15}]
pad via1 45.7 [expr {$yb0 + 0.2}] 0.26
# vfast from RO1's exit: down from TopMetal1 to Metal4 at (18.3, 40.1), above the shield and 2 um
# over row 2's vslow tie, across to the MA block and down to the vfast strap
vias 18.3 [expr {$U + 26.0}] 4 5
rect metal4 18.1 [expr {$U + 25.8}] 29.1 [expr {$U + 26.2}]
rect metal4 28.7 [expr {$U + 25.8}] 29.1 [expr {$ym + 0.2}]
vias 28.9 $ym 2 4
# vres: Metal2 strap to R1's top end
rect metal2 52.8 21.7 53.2 [expr {$yvres + 0.15}]

# ==== R1: five rppd segments, 0.5 x R1L um each, in series on Metal1 =======================
# 5 x R1L um = the schematic's five segments (design/ts_core.spice); bar 0 (CntB.h1), no guard
# ring (the row's substrate tie runs under the heads' side). seg0 (x 53) top end is vres, seg4
# (x 45) bottom end is vslow. The top heads stay at y 22.24 whatever the length.
set r1l 5.0
set h [expr {$r1l / 2.0}]
set yr [expr {22.0 - $h}]
for {set i 0} {$i < 5} {incr i} {
    set xseg($i) [expr {53.0 - 2.0 * $i}]
    device rppd xr1_$i $xseg($i) $yr w 0.5 l $r1l bar 0 guard 0
}
load ts_core
# Metal2 over every head: the generator's own pad is under the minimum area (M2.d)
for {set i 0} {$i < 5} {incr i} {
    pad metal2 $xseg($i) [expr {$yr + $h + 0.24}] 0.4
    pad metal2 $xseg($i) [expr {$yr - $h - 0.24}] 0.4
}
set yt [expr {$yr + $h + 0.1}]
set yb [expr {$yr - $h - 0.385}]
foreach {a b end} {0 1 b 1 2 t 2 3 b 3 4 t} {
    set y1 [expr {$end eq "t" ? $yt : $yb}]
    rect metal1 [expr {$xseg($b) - 0.23}] $y1 [expr {$xseg($a) + 0.23}] [expr {$y1 + 0.285}]
}
# vslow: from seg4's bottom head up to Metal4, across to the right Metal5 vertical
vias $xseg(4) [expr {$yr - $h - 0.24}] 2 4
rect metal4 [expr {$xr(6) - 0.2}] [expr {$yr - $h - 0.44}] [expr {$xseg(4) + 0.2}] [expr {$yr - $h - 0.04}]
vias $xr(6) [expr {$yr - $h - 0.24}] 4 5

# ==== decoupling: cap_cmim (top plate first in design/ts_core.spice) =======================
# Sizes and their reasons are in design/ts_core.spice (design review K3). All of it sits inside
# the outline that the first cut already had (-5.9 .. 55.0 x 0 .. 68.45 um): the area does not grow.
#   C_fast 11.6 x 11.6 um (vfast over vss), centred over RO1's exit, as before.
#   C_slow 12.4 x 21.5 um (vslow over vss) at the left, the first cut's 8.2 x 8.2 um plate grown
#     upwards, fed as before from the left vslow vertical.
#   C_vres 9.2 x 9.2 um (vres over vss) right of the array above R1: fed from the vres strap,
#     its bottom plate to the row-2 vss rail (extended to it).
#   C_pg 11.5 x 11.5 um (vdd over pg) over MA/MB, as before.
# Metal5 plates stand at least 0.6 um from other Metal5 (M5.f: a line wider than 5 um along more
# than 10 um keeps 0.6 um).
device cap_cmim xcf 18.3 [expr {$U + 33.9}] w 11.6 l 11.6
device cap_cmim xcs 0.9 52.95 w 12.4 l 21.5
device cap_cmim xcv 48.0 30.5 w 9.2 l 9.2
device cap_cmim xcpg 37.0 [expr {$U + 48.0}] w 11.5 l 11.5
load ts_core
# C_fast: top plate from the vfast exit (TopVia1 at y 26.0), bottom plate down to the vss rail
topvia 18.3 [expr {$U + 26.0}]
rect metal5 13.6 [expr {$U + 24.45}] 14.8 [expr {$U + 27.6}]
vias 14.2 [expr {$U + 24.85}] 1 5
# C_slow (xcs): top plate from the left vslow vertical (one TopMetal1 block up into the plate: no
# notch under TM1.b's 1.64 um), bottom plate down to the vss rail
topvia $xl(6) [expr {$U + 26.0}]
rect metal6 [expr {$xl(6) - 0.9}] [expr {$U + 25.1}] 4.0 [expr {$U + 30.0}]
rect metal5 6.3 [expr {$U + 24.45}] 7.5 [expr {$U + 27.6}]
vias 6.9 [expr {$U + 24.85}] 1 5
# C_vres (xcv): top plate from the vres strap (Metal2, x 53) through TopVia1 above the plate and
# one TopMetal1 block into the plate's corner; bottom plate to the row-2 vss rail, extended past
# the right Metal5 verticals
vias 53.0 37.6 2 5
topvia 53.0 37.6
rect metal6 50.5 33.0 53.9 38.5
rect metal1 [expr {$xmax + 0.8}] [expr {2 * $py}] 44.0 [expr {2 * $py + 0.5}]
vias 43.6 [expr {2 * $py + 0.25}] 1 5
# C_pg: bottom plate (pg) down to the gate strap; top plate (vdd) to the vdd strap
set ypg [expr {$ym + $hf + 0.37}]
rect metal5 36.0 [expr {$ypg - 0.4}] 38.0 [expr {$U + 41.8}]
vias 37.0 $ypg 1 5
rect metal6 42.0 [expr {$U + 47.0}] 47.8 [expr {$U + 49.0}]
rect metal6 46.0 [expr {$yvdd - 0.9}] 47.8 [expr {$U + 49.0}]
topvia 46.9 $yvdd
vias 46.9 $yvdd 2 5

# ==== ports, on metal in the top cell ======================================================
label_on metal2 45.0 $yvdd vdd
label_on metal1 -0.55 12.0 vss
label_on metal1 35.0 $ypg pg
label_on metal4 24.0 [expr {$U + 26.0}] vfast
label_on metal2 50.0 $yvres vres
label_on metal5 $xl(6) 20.0 vslow
label_on metal6 $xf1 [expr {$U + 25.5}] f1
label_on metal5 $xl(1) 20.0 f2

select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write ../ts_core.gds
puts "ts_core: wrote $out/ts_core.mag and build/layout/ts_core.gds"
quit -noprompt
