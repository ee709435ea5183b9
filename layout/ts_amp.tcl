# ts_amp: the two-stage Miller amplifier of bobtherm, drawn from the kit's own device generators.
# Run from the project's root (make layout); writes build/layout/ts_amp/ts_amp.mag and
# build/layout/ts_amp.gds. Sizes are design/xschem/ts_amp.sch's; the reasons are there and, in
# short, beside each device below.
#
# Floorplan (um, origin at the lower left of row A's vss rail), four rows, bottom to top:
#   A  NMOS: M9 M10 | MBNC | the ib stacks MB2 MB1 M0 M5 M7 MRN (each stack one two-finger device)
#   B  NMOS: dummy, M1/M2 A B B A, dummy | M9C M10C | the hold NMOS (MH2 MIN MRNS MHCN)
#   C  PMOS: MBP MBP MBN | MBPC | M3C M4C | M6 | MRP | the hold PMOS (MH1 MIP MHCP)
#   D  PMOS: dummy, M3/M4 A B A B A B, dummy
# Each row sits on its own tie rail (substrate tie under vss, n-well tie under vdd) and has a
# routing channel above it: every pin rises on Metal2 to its net's Metal3 track in that channel;
# nets that leave a channel do so on Metal4 spines at the left (x 0.5 .. 11.3), which end at the
# top edge for the ports inn inp ib hold out. vss and vdd: Metal1 rails joined at the left edge.
# CC (cap_cmim 28 x 28 um) lies over the right part of rows C and D (Metal5 plate = out, over
# Metal1..4 only); RZ (rppd) stands in row B right of the hold NMOS, ten 11 um segments and
# two dummies, below CC.

set out build/layout/ts_amp
file mkdir $out
foreach f [glob -nocomplain $out/*.mag] { file delete $f }
source layout/draw.tcl
cd $out

box 0 0 0 0
load ts_amp -silent
snap internal
set editcell ts_amp

# ---- drawing helpers: layout/draw.tcl (rect, pad, vias, topvia, label_on); device is this block's own ----
# Place a generated device centred at (x, y) and return its pins, read back from the generated
# cell: {cols gates}, cols = {xc ylo yhi} of each diffusion contact column (left to right),
# gates = {xc yc} of each gate contact (left to right).
proc device {name x y gen args} {
    global editcell
    set g [magic::gencell_makecell sg13g2::$gen {*}$args]
    load $g
    save $g
    load $editcell
    box 0 0 0 0
    getcell $g child 0 0 parent ${x}um ${y}um
    identify $name
    set f [open $g.mag]
    set scale 100.0
    set layer ""
    set cols {}
    set gates {}
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {100.0 * $b / $a}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set x1 [expr {$x1 / $scale}]; set x2 [expr {$x2 / $scale}]
            set y1 [expr {$y1 / $scale}]; set y2 [expr {$y2 / $scale}]
            if {$layer eq "ndiffc" || $layer eq "pdiffc"} {
                lappend cols [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$y + $y1}] [expr {$y + $y2}]]
            } elseif {$layer eq "polycont"} {
                lappend gates [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$y + ($y1 + $y2) / 2.0}]]
            }
        }
    }
    close $f
    return [list [lsort -real -index 0 $cols] [lsort -real -index 0 $gates]]
}

# ---- nets: Metal3 tracks in the channels, Metal4 spines at the left ---------------------
# track(ch,net) is a y; xlo/xhi grow as pins join; every track is drawn at the end.
set spines {inn inp ib hold out f1 f2 tail a o1 s9 s10 vbnc vbpc vbp s7 vbo mrs holdb}
set k 0
foreach n $spines { set xs($n) [expr {0.5 + 0.6 * $k}]; incr k }
proc channel {ch y0 nets} {
    global track
    set k 0
    foreach n $nets { set track($ch,$n) [expr {$y0 + 0.6 * $k}]; incr k }
    return [expr {$y0 + 0.6 * ($k - 1)}]
}
proc reach {ch net x} {
    global xlo xhi
    if {![info exists xlo($ch,$net)] || $x < $xlo($ch,$net)} { set xlo($ch,$net) $x }
    if {![info exists xhi($ch,$net)] || $x > $xhi($ch,$net)} { set xhi($ch,$net) $x }
}
# A Metal2 riser at x from y up to the net's track, with its Via2.
proc riser {ch net x y} {
    global track
    set yt $track($ch,$net)
    # 0.065 um of Metal2 past the cut at the top: the endcap of V2.c1
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yt + 0.16}]
    pad via2 $x $yt 0.26
    reach $ch $net $x
}
# Metal1 and Metal2 grown downwards on a column (over the poly end only): a contact of a
# narrow device is under the minimum areas (M1.d, M2.d).
proc col_fill {c} {
    lassign $c x ylo yhi
    rect metal1 [expr {$x - 0.15}] [expr {$ylo - 0.25}] [expr {$x + 0.15}] $yhi
    rect metal2 [expr {$x - 0.1}] [expr {$ylo - 0.6}] [expr {$x + 0.1}] $yhi
}
# A diffusion column (generator's Metal2 on it) up to its net.
proc col_up {ch net c} {
    col_fill $c
    lassign $c x ylo yhi
    riser $ch $net $x [expr {($ylo + $yhi) / 2.0}]
}
# A column with no Metal2 (short devices): Metal1 tab outwards by 1 um at the column's middle,
# Via1, then the riser.
proc tab_up {ch net c dir} {
    lassign $c x ylo yhi
    set yc [expr {($ylo + $yhi) / 2.0}]
    set xe [expr {$x + $dir * 1.0}]
    rect metal1 [expr {min($x, $xe) - 0.08}] [expr {$yc - 0.1}] [expr {max($x, $xe) + 0.08}] [expr {$yc + 0.1}]
    vias $xe $yc 1 2
    riser $ch $net $xe $yc
}
# A gate contact: Metal1 bridge up 0.55 um, Via1, then the riser.
proc gate_up {ch net gt} {
    lassign $gt x y
    set yp [expr {$y + 0.55}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] $yp
    vias $x $yp 1 2
    riser $ch $net $x $yp
}
# A column down to its row's rail on Metal1.
proc col_rail {c yr} {
    col_fill $c
    lassign $c x ylo yhi
    rect metal1 [expr {$x - 0.15}] [expr {$yr + 0.25}] [expr {$x + 0.15}] $yhi
}
# A dummy: every terminal to the rail, one Metal1 block over the device.
proc dummy_rail {pins yr} {
    lassign $pins cols gates
    set x1 [expr {[lindex $cols 0 0] - 0.15}]
    set x2 [expr {[lindex $cols end 0] + 0.15}]
    set yt [expr {[lindex $gates 0 1] + 0.1}]
    rect metal1 $x1 [expr {$yr + 0.25}] $x2 $yt
}
# A rail with its tie: type ptap (vss, substrate) or ntap (vdd, in the n-well).
proc rail {yr x1 x2 kind} {
    rect metal1 $x1 $yr $x2 [expr {$yr + 0.5}]
    if {$kind eq "ptap"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d [expr {$x1 + 0.3}] [expr {$yr + 0.1}] [expr {$x2 - 0.3}] [expr {$yr + 0.4}]
    rect $c [expr {$x1 + 0.4}] [expr {$yr + 0.17}] [expr {$x2 - 0.4}] [expr {$yr + 0.33}]
}
# Device centre y for a diffusion of width w whose bottom sits 1.2 um over the rail at yr.
proc yc {yr w} { return [expr {$yr + 1.2 + $w / 2.0}] }
# x of the left edge + half the device's width, and the next left edge (0.7 um gap).
set xcur 0
proc at {wd} {
    global xcur
    set xc [expr {$xcur + $wd / 2.0}]
    set xcur [expr {$xcur + $wd + 0.7}]
    return $xc
}
proc width {l nf} { return [expr {$nf * ($l + 0.38) + 0.3}] }

# ==== row A: NMOS, vss rail at y 0 ========================================================
set yA 0.0
set chA0 5.0
set topA [channel A $chA0 {s9 a s10 vbnc vbpc ib vbp tail m5m out s7 vbo mrs}]
set nopts {botc 0 viagate 0}
set xcur 1.0
# M9 / M10, the cascode mirror's bottom (0.5/8 each, strong inversion), side by side.
set p [device xm9 [at [width 8 1]] [yc $yA 0.5] sg13_lv_nmos w 0.5 l 8 nf 1 {*}$nopts]
col_rail [lindex $p 0 0] $yA; col_up A s9 [lindex $p 0 1]; gate_up A a [lindex $p 1 0]
set p [device xm10 [at [width 8 1]] [yc $yA 0.5] sg13_lv_nmos w 0.5 l 8 nf 1 {*}$nopts]
col_rail [lindex $p 0 0] $yA; col_up A s10 [lindex $p 0 1]; gate_up A a [lindex $p 1 0]
# MBNC 0.3/12, diode of the NMOS cascode gate line.
set p [device xmbnc [at [width 12 1]] [yc $yA 0.3] sg13_lv_nmos w 0.3 l 12 nf 1 {*}$nopts]
col_rail [lindex $p 0 0] $yA; col_up A vbnc [lindex $p 0 1]; gate_up A vbnc [lindex $p 1 0]
# The ib stacks, each a two-finger device wired in series (left column the drain, middle the
# stack's inner node, right the source), all with L = 2 um and gates on ib, M0 (the ib diode)
# in the middle of them: MB2 (0.15), MB1, M0, M5 (four fingers: tail m5m vss m5m tail, i.e. two
# stacks in parallel), M7 (1.35), MRN.
proc stack {name w nf drain src} {
    global yA
    # gate contacts over half the gate's length (polycov 50): at 0.15 um wide the full-length
    # contact comes within 0.15 um of the columns' Metal1 (M1.b)
    set p [device $name [at [width 2 $nf]] [yc $yA $w] sg13_lv_nmos w $w l 2 nf $nf botc 0 viagate 0 polycov 50]
    lassign $p cols gates
    foreach c [lrange $cols 1 end-1] { col_fill $c }
    col_up A $drain [lindex $cols 0]
    if {$src eq "vss"} { col_rail [lindex $cols 2] $yA } else { col_up A $src [lindex $cols 2] }
    foreach g $gates { gate_up A ib $g }
    return $p
}
stack xmb2 0.15 2 vbpc vss
stack xmb1 0.3 2 vbp vss
set p [stack xm0 0.3 2 ib vss]
set p [stack xm5 0.3 4 tail vss]
col_up A m5m [lindex $p 0 1]; col_up A m5m [lindex $p 0 3]; col_up A tail [lindex $p 0 4]
stack xm7 1.35 2 out s7
stack xmrn 0.3 2 vbo mrs
set xA $xcur
rail $yA -0.8 [expr {$xA}] ptap

# ==== row B: NMOS, vss rail ==================================================================
set yB [expr {$topA + 0.8}]
set nets {f1 tail f2 inn inp s9 a vbnc s10 o1 s7 holdb hold mrs vbo}
set xcur 1.0
# M1 / M2 20/4 each: two fingers of 10/4, A B B A on one diffusion (columns f1 tail f2 tail f1),
# common centroid; a 10/4 dummy on each side on its own diffusion, all terminals on vss.
set wp 10.0
set yBc [yc $yB $wp]
set chB0 [expr {$yBc + $wp / 2.0 + 1.6}]
set topB [channel B $chB0 $nets]
set p [device xmd1 [at [width 4 1]] $yBc sg13_lv_nmos w $wp l 4 nf 1 {*}$nopts]
dummy_rail $p $yB
set p [device xm12 [at [width 4 4]] $yBc sg13_lv_nmos w $wp l 4 nf 4 {*}$nopts]
lassign $p cols gates
foreach c $cols n {f1 tail f2 tail f1} { col_up B $n $c }
foreach g $gates n {inn inp inp inn} { gate_up B $n $g }
set p [device xmd2 [at [width 4 1]] $yBc sg13_lv_nmos w $wp l 4 nf 1 {*}$nopts]
dummy_rail $p $yB
# M9C / M10C 4/2, the NMOS cascodes, side by side.
set p [device xm9c [at [width 2 1]] [yc $yB 4] sg13_lv_nmos w 4 l 2 nf 1 {*}$nopts]
col_up B s9 [lindex $p 0 0]; col_up B a [lindex $p 0 1]; gate_up B vbnc [lindex $p 1 0]
set p [device xm10c [at [width 2 1]] [yc $yB 4] sg13_lv_nmos w 4 l 2 nf 1 {*}$nopts]
col_up B s10 [lindex $p 0 0]; col_up B o1 [lindex $p 0 1]; gate_up B vbnc [lindex $p 1 0]
# The hold NMOS, short and small: source to the rail (or a tab), drain on a tab, gate up.
set sopts {botc 0 viagate 0 viasrc 0 viadrn 0}
proc shortdev {row yr name type w l left right gnet} {
    global sopts xcur
    set xcur [expr {$xcur + 1.0}]
    set p [device $name [at 0.8] [yc $yr $w] $type w $w l $l nf 1 {*}$sopts]
    set xcur [expr {$xcur + 1.0}]
    lassign $p cols gates
    if {$left eq "rail"} { col_rail [lindex $cols 0] $yr } else { tab_up $row $left [lindex $cols 0] -1 }
    tab_up $row $right [lindex $cols 1] 1
    gate_up $row $gnet [lindex $gates 0]
}
shortdev B $yB xmh2 sg13_lv_nmos 2 0.13 rail s7 holdb
shortdev B $yB xmin sg13_lv_nmos 0.15 0.13 rail holdb hold
shortdev B $yB xmrns sg13_lv_nmos 0.3 0.13 rail mrs hold
shortdev B $yB xmhcn sg13_lv_nmos 0.3 0.13 vbo o1 hold
set xB $xcur

# ==== row C: PMOS, vdd rail (n-well tie) ====================================================
set yC [expr {$topB + 0.9}]
set nets {vbp vbnc vbpc f1 a f2 o1 s6 out vbo hold holdb}
set chC0 [expr {[yc $yC 4] + 2.0 + 1.6}]
set topC [channel C $chC0 $nets]
set xcur 1.0
set popts {botc 0 viagate 0}
# MBP (m=2) and MBN: the 2/8 unit of the fold sources, on vbp.
foreach nm {xmbp1 xmbp2 xmbn} d {vbp vbp vbnc} {
    set p [device $nm [at [width 8 1]] [yc $yC 2] sg13_lv_pmos w 2 l 8 nf 1 {*}$popts]
    col_rail [lindex $p 0 0] $yC; col_up C $d [lindex $p 0 1]; gate_up C vbp [lindex $p 1 0]
}
# MBPC 0.5/4, diode of the PMOS cascode gate line.
set p [device xmbpc [at [width 4 1]] [yc $yC 0.5] sg13_lv_pmos w 0.5 l 4 nf 1 {*}$popts]
col_rail [lindex $p 0 0] $yC; col_up C vbpc [lindex $p 0 1]; gate_up C vbpc [lindex $p 1 0]
# M3C / M4C 4/1, the PMOS cascodes, side by side.
set p [device xm3c [at [width 1 1]] [yc $yC 4] sg13_lv_pmos w 4 l 1 nf 1 {*}$popts]
col_up C f1 [lindex $p 0 0]; col_up C a [lindex $p 0 1]; gate_up C vbpc [lindex $p 1 0]
set p [device xm4c [at [width 1 1]] [yc $yC 4] sg13_lv_pmos w 4 l 1 nf 1 {*}$popts]
col_up C f2 [lindex $p 0 0]; col_up C o1 [lindex $p 0 1]; gate_up C vbpc [lindex $p 1 0]
# M6 3/1, the output stage (source s6 through MH1).
set p [device xm6 [at [width 1 1]] [yc $yC 3] sg13_lv_pmos w 3 l 1 nf 1 {*}$popts]
col_up C s6 [lindex $p 0 0]; col_up C out [lindex $p 0 1]; gate_up C o1 [lindex $p 1 0]
# MRP 0.66/1, M6's replica diode.
set p [device xmrp [at [width 1 1]] [yc $yC 0.66] sg13_lv_pmos w 0.66 l 1 nf 1 {*}$popts]
col_rail [lindex $p 0 0] $yC; col_up C vbo [lindex $p 0 1]; gate_up C vbo [lindex $p 1 0]
# The hold PMOS.
shortdev C $yC xmh1 sg13_lv_pmos 2 0.13 rail s6 hold
shortdev C $yC xmip sg13_lv_pmos 0.3 0.3 rail holdb hold
shortdev C $yC xmhcp sg13_lv_pmos 0.3 0.13 vbo o1 holdb
set xC $xcur

# ==== row D: PMOS, the fold sources M3 / M4 ==================================================
# 2/8 units, m=3 each: A B A B A B between two dummies (all terminals on vdd), one shared gate
# line vbp; sources down to the vdd rail, drains up to f1 / f2.
set yD [expr {$topC + 0.9}]
set chD0 [expr {[yc $yD 2] + 1.0 + 1.6}]
set topD [channel D $chD0 {f1 f2 vbp}]
set xcur 1.0
foreach nm {xmd3 xm3a xm4a xm3b xm4b xm3c_ xm4c_ xmd4} d {- f1 f2 f1 f2 f1 f2 -} {
    set p [device $nm [at [width 8 1]] [yc $yD 2] sg13_lv_pmos w 2 l 8 nf 1 {*}$popts]
    if {$d eq "-"} { dummy_rail $p $yD; continue }
    col_rail [lindex $p 0 0] $yD; col_up D $d [lindex $p 0 1]; gate_up D vbp [lindex $p 1 0]
}
set xD $xcur
set ytop [expr {$topD + 0.8}]

# ==== rails, n-wells, the left edge ==========================================================
# RZ stands in row B right of the hold NMOS, below CC's corner; row B's rail runs under it.
set xR0 [expr {$xB + 0.3}]
rail $yB -0.8 [expr {$xR0 + 18.5}] ptap
rail $yC -0.8 $xC ntap
rail $yD -0.8 $xD ntap
rect nwell -0.8 [expr {$yC - 0.35}] $xC [expr {$yC + 5.6}]
rect nwell -0.8 [expr {$yD - 0.35}] $xD [expr {$yD + 3.6}]
rect metal1 -0.8 $yA -0.3 [expr {$yB + 0.5}]
rect metal1 -0.8 $yC -0.3 [expr {$yD + 0.5}]

# ==== RZ: rppd 0.5 x 110 um as ten 11 um segments in series, a dummy at each end ============
# Equal segments at a 1.5 um pitch, joined on Metal1 (LVS merges them into the schematic's one
# 0.5u x 110u); the dummies (both heads and their body on a Metal1 strip to the vss rail) keep
# the outer segments' surroundings equal to the inner ones. The nine joins add eighteen heads
# (about 1.3 kohm, 2 % of the 57 kohm): ten short segments fit in row B's height, below CC,
# where five of 22 um stood beside the block and made it 10 um wider.
# seg1's top head is o1 (up to its track in channel B), seg10's top head is z.
set rl 11.0
set h [expr {$rl / 2.0}]
set yr [expr {$yB + 1.6 + $h}]
for {set i 0} {$i <= 11} {incr i} {
    set xr($i) [expr {$xR0 + 0.5 + 1.5 * $i}]
    device xrz$i $xr($i) $yr rppd w 0.5 l $rl bar 0 guard 0
    load ts_amp
    pad metal2 $xr($i) [expr {$yr + $h + 0.24}] 0.4
    pad metal2 $xr($i) [expr {$yr - $h - 0.24}] 0.4
}
foreach i {0 11} {
    rect metal1 [expr {$xr($i) - 0.23}] [expr {$yB + 0.25}] [expr {$xr($i) + 0.23}] [expr {$yr + $h + 0.385}]
}
set yt [expr {$yr + $h + 0.1}]
set yb [expr {$yr - $h - 0.385}]
for {set i 1} {$i < 10} {incr i} {
    set y1 [expr {$i % 2 ? $yb : $yt}]
    rect metal1 [expr {$xr($i) - 0.23}] $y1 [expr {$xr([expr {$i + 1}]) + 0.23}] [expr {$y1 + 0.285}]
}
riser B o1 $xr(1) [expr {$yr + $h + 0.24}]

# ==== CC: cap_cmim 28 x 28 um, top plate z, bottom plate (Metal5) out ========================
# Over the right part of rows C and D, whose wiring stays on Metal1..4.
set xcc [expr {$xD - 15.0}]
set ycc [expr {$ytop - 14.9}]
device xcc $xcc $ycc cap_cmim w 28 l 28
load ts_amp
# z: seg10's top head on Metal3 over the right dummy, up to TopMetal1 there and into the plate
set yz [expr {$yr + $h + 0.24}]
set xz [expr {$xr(11) + 1.6}]
vias $xr(10) $yz 2 3
rect metal3 [expr {$xr(10) - 0.2}] [expr {$yz - 0.2}] [expr {$xz + 0.2}] [expr {$yz + 0.2}]
vias $xz $yz 3 5
topvia $xz $yz
rect metal6 [expr {$xz - 0.9}] [expr {$yz - 0.9}] [expr {$xz + 0.9}] [expr {$ycc - 8.0}]
# out: from its spine on Metal5 into the bottom plate
vias $xs(out) $ycc 4 5
rect metal5 [expr {$xs(out) - 0.2}] [expr {$ycc - 0.5}] [expr {$xcc - 14.0}] [expr {$ycc + 0.5}]

# ==== tracks and spines ======================================================================
foreach key [array names track] {
    lassign [split $key ,] ch net
    if {![info exists xlo($key)]} continue
    set y $track($key)
    set x1 $xlo($key); set x2 $xhi($key)
    if {[info exists xs($net)]} {
        set x1 [expr {min($x1, $xs($net))}]; set x2 [expr {max($x2, $xs($net))}]
        pad via3 $xs($net) $y 0.26
        if {![info exists ylo($net)] || $y < $ylo($net)} { set ylo($net) $y }
        if {![info exists yhi($net)] || $y > $yhi($net)} { set yhi($net) $y }
    }
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}
foreach net {inn inp ib hold out} { set yhi($net) $ytop }
set yhi(out) [expr {max($yhi(out), $ycc + 0.2)}]
foreach net $spines {
    rect metal4 [expr {$xs($net) - 0.15}] [expr {$ylo($net) - 0.15}] [expr {$xs($net) + 0.15}] [expr {$yhi($net) + 0.15}]
}

# ==== ports, on metal at the cell's edge =====================================================
foreach net {inn inp ib hold out} { label_on metal4 $xs($net) $ytop $net }
label_on metal1 -0.55 1.0 vss
label_on metal1 -0.55 [expr {$yC + 1.0}] vdd

select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write ../ts_amp.gds
puts "ts_amp: wrote $out/ts_amp.mag and build/layout/ts_amp.gds"
quit -noprompt
