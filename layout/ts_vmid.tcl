# ts_vmid: the isolation buffers' supply (Vmid), drawn from the kit's own device generators.
# Run from the project's root (make layout); writes build/layout/ts_vmid/ts_vmid.mag and
# build/layout/ts_vmid.gds. Sizes are design/xschem/ts_vmid.sch's.
#
# Floorplan (um): an NMOS row (origin y 0, gates up) under a PMOS row (origin y 9, gates down).
# Routing is on Metal3 tracks: the NMOS drains and sources below their row, every gate in the
# channel between the rows, the PMOS drains and sources above theirs; each device's terminal rises
# or falls to its track on Metal2; a net on more than one channel joins on a Metal4 vertical at
# the left. vss is a Metal1 rail over a substrate tie at the bottom, vdd one over an n-well tie at
# the top; MPF (body vmid) has an n-well of its own; C_M (cap_cmim) is at the right.

set out build/layout/ts_vmid
file mkdir $out
foreach f [glob -nocomplain $out/*.mag] { file delete $f }
source layout/draw.tcl
cd $out

box 0 0 0 0
load ts_vmid -silent
snap internal
set editcell ts_vmid

# ---- drawing helpers: layout/draw.tcl (rect, pad, vias, topvia, device, label_on) ----------

# ---- tracks (Metal3, y) and the Metal4 verticals (x) that join a net's tracks --------------
set yvss -6.7
set yvdd 15.0
array set lo {ibv -1.7 vs -2.5 pb -3.3 enb -4.1 vmid -4.9 vdd -5.7}
array set mid {enb 2.0 ibv 2.8 vfast 3.6 en 4.4 pb 5.2 vs 6.0}
array set hi {enb 11.6 pb 12.4 vmid 13.2 vss 14.0}
array set x4 {ibv -0.3 vs -1.1 pb -1.9 enb -2.7 vmid -3.5 vdd -4.3 vss -5.1}
set xedge -5.9
# the rightmost x that each track must reach, gathered while the devices are placed
foreach ch {lo mid hi} { array set reach_$ch {} }
proc reach {ch net x} {
    upvar #0 reach_$ch r
    if {![info exists r($net)] || $x > $r($net)} { set r($net) $x }
}

# A terminal column at (x, from y0) on Metal2 to its track at yt (Via2 there), or to a rail
# (Via1 there); a gate pad likewise.
proc to_track {ch net x y0 yt} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y0, $yt)}] [expr {$x + 0.1}] [expr {max($y0, $yt)}]
    vias $x $yt 2 3
    reach $ch $net $x
}
proc to_rail {x y0 yr} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y0, $yr)}] [expr {$x + 0.1}] [expr {max($y0, $yr)}]
    vias $x $yr 1 2
}

# One MOS of one finger at (x, y): nets of its left column, gate and right column. NMOS with the
# gate contact on top, PMOS on the bottom (both towards the gate channel). Columns sit at
# +-(L/2 + 0.19) from the centre; the gate pad's centre is W/2 + 0.125 from it.
proc mos {kind name x y w l left gate right} {
    global lo mid hi yvss yvdd
    if {$kind eq "n"} {
        device sg13_lv_nmos $name $x $y w $w l $l nf 1 topc 1 botc 0 viagate 0
        set sd lo; set s -1; set rail $yvss; set rnet vss
    } else {
        device sg13_lv_pmos $name $x $y w $w l $l nf 1 topc 0 botc 1 viagate 0
        set sd hi; set s 1; set rail $yvdd; set rnet vdd
    }
    load ts_vmid
    set dx [expr {$l / 2.0 + 0.19}]
    foreach {xc net} [list [expr {$x - $dx}] $left [expr {$x + $dx}] $right] {
        # Metal1 grown along the column away from the gate: a 0.3 um wide device's own contact
        # Metal1 is under the minimum area (M1.d)
        rect metal1 [expr {$xc - 0.15}] [expr {min($y, $y + $s * ($w / 2.0 + 0.35))}] \
            [expr {$xc + 0.15}] [expr {max($y, $y + $s * ($w / 2.0 + 0.35))}]
        if {$net eq $rnet} {
            to_rail $xc $y $rail
        } else {
            set t [set ${sd}($net)]
            to_track $sd $net $xc $y $t
        }
    }
    # the gate: no Via1 on the generator's contact (its Via1 and Metal2 come too close to the
    # drain's and source's at L 0.13, M2.b and V1.b); Metal1 from the contact 0.6 um on towards the
    # channel, Via1 there, then Metal2 to the track
    set yg [expr {$y - $s * ($w / 2.0 + 0.125)}]
    set yv [expr {$yg - $s * 0.6}]
    rect metal1 [expr {$x - 0.2}] [expr {min($yg, $yv - $s * 0.2)}] [expr {$x + 0.2}] [expr {max($yg, $yv - $s * 0.2)}]
    vias $x $yv 1 2
    set yg $yv
    to_track mid $gate $x $yg $mid($gate)
}

# ==== NMOS row (y 0) =======================================================================
# Switches at the left, 0.3/0.13 (the en inverter and the power-down pull-downs: MNO pulls vmid,
# MNE the ibv input, low while en is low). The mirror MNB (diode), MNT (tail) and MNP (to the PMOS
# mirror), 2/2, 2/2 and 1/2, side by side in one orientation. The replica pair MN1/MN2 (0.3/4
# each, the amplifier's input-pair length and orientation, drains to vdd, both gates on vfast)
# side by side at the right, sharing the tail node vs.
set x 1.5
set prev 0
proc place {hw} {
    global x prev
    if {$prev > 0} { set x [expr {$x + $prev + 0.8 + $hw}] } else { set x [expr {$x + $hw}] }
    set prev $hw
    return $x
}
foreach {name w l left gate right} {
    xmno 0.3 0.13 vss  enb   vmid
    xmne 0.3 0.13 vss  enb   ibv
    xmni 0.3 0.13 vss  en    enb
    xmnt 2   2    vs   ibv   vss
    xmnb 2   2    ibv  ibv   vss
    xmnp 1   2    pb   ibv   vss
    xmn1 0.3 4    vdd  vfast vs
    xmn2 0.3 4    vs   vfast vdd
} {
    set xc [place [expr {$l / 2.0 + 0.34}]]
    mos n $name $xc 0 $w $l $left $gate $right
}
set xnend [expr {$x + $prev}]

# ==== PMOS row (y 9) =======================================================================
# MPI (the en inverter) and MPE (pulls pb up while en is low) at the left. The mirror MPD (diode,
# 1/2) in the middle of MPB's six units (1/2 each, m=6 in the schematic), interdigitated
# B B B D B B B so that the 6:1 ratio holds across a gradient.
set yP 9.0
set x 1.5
set prev 0
foreach {name w l left gate right} {
    xmpi  0.3 0.13 vdd  en enb
    xmpe  0.3 0.13 vdd  en pb
    xmpb1 1   2    vmid pb vdd
    xmpb2 1   2    vdd  pb vmid
    xmpb3 1   2    vmid pb vdd
    xmpd  1   2    pb   pb vdd
    xmpb4 1   2    vmid pb vdd
    xmpb5 1   2    vdd  pb vmid
    xmpb6 1   2    vmid pb vdd
} {
    set xc [place [expr {$l / 2.0 + 0.34}]]
    mos p $name $xc $yP $w $l $left $gate $right
}
set xpend [expr {$x + $prev}]
# their n-well (body vdd) and its tie under the vdd rail
set xw1 [expr {$xpend + 0.6}]
rect nwell 0.6 [expr {$yP - 1.0}] $xw1 [expr {$yvdd + 0.6}]
rect nsd 1.0 [expr {$yvdd - 0.15}] [expr {$xw1 - 0.4}] [expr {$yvdd + 0.15}]
rect nsc 1.1 [expr {$yvdd - 0.08}] [expr {$xw1 - 0.5}] [expr {$yvdd + 0.08}]

# MPF (4/0.5, body vmid): the source follower that drives vmid, in an n-well of its own 2 um from
# the vdd well, with its tie (1 um square, NBL.a) at its right on vmid.
set xf [expr {$xw1 + 2.0 + 0.5 + 0.59}]
mos p xmpf $xf $yP 4 0.5 vss vs vmid
set xt [expr {$xf + 1.9}]
rect nwell [expr {$xw1 + 2.0}] [expr {$yP - 2.8}] [expr {$xt + 0.9}] [expr {$yP + 2.8}]
rect nsd [expr {$xt - 0.5}] [expr {$yP - 0.5}] [expr {$xt + 0.5}] [expr {$yP + 0.5}]
rect nsc [expr {$xt - 0.3}] [expr {$yP - 0.3}] [expr {$xt + 0.3}] [expr {$yP + 0.3}]
pad metal1 $xt $yP 0.8
vias $xt $yP 1 2
to_track hi vmid $xt $yP $hi(vmid)
set xright [expr {$xt + 0.9}]

# ==== C_M: cap_cmim 10 x 10 um (vmid over vss) at the right ================================
# top plate (first terminal) vmid from the vmid track through TopVia1 above the plate; bottom
# plate down to the vss rail on Metal5.
set xc [expr {$xright + 0.6 + 5.6}]
set yc 4.0
device cap_cmim xcm $xc $yc w 10 l 10
load ts_vmid
set xend [expr {$xc + 5.6}]
rect metal5 [expr {$xc - 1.0}] [expr {$yvss - 0.25}] [expr {$xc + 1.0}] [expr {$yc - 5.5}]
vias $xc $yvss 1 5
topvia $xc $hi(vmid)
vias $xc $hi(vmid) 3 5
rect metal6 [expr {$xc - 0.9}] [expr {$yc + 3.7}] [expr {$xc + 0.9}] [expr {$hi(vmid) + 0.9}]
reach hi vmid $xc

# ==== rails, tracks, Metal4 joins ===========================================================
rect metal1 $xedge [expr {$yvss - 0.25}] [expr {$xc + 1.0}] [expr {$yvss + 0.25}]
rect psd -5.5 [expr {$yvss - 0.15}] [expr {$xc + 0.6}] [expr {$yvss + 0.15}]
rect psc -5.4 [expr {$yvss - 0.08}] [expr {$xc + 0.5}] [expr {$yvss + 0.08}]
rect metal1 $xedge [expr {$yvdd - 0.25}] [expr {$xpend + 0.5}] [expr {$yvdd + 0.25}]
# the ports on the channel between the rows reach the left edge
set ports_mid {en vfast ibv}
foreach ch {lo mid hi} {
    foreach {net xr} [array get reach_$ch] {
        set y [set ${ch}($net)]
        set xl [expr {[info exists x4($net)] ? $x4($net) : $xedge}]
        if {($ch eq "mid" && [lsearch $ports_mid $net] >= 0) || ($ch eq "hi" && $net eq "vmid")} {
            set xl $xedge
        }
        rect metal3 [expr {$xl - 0.2}] [expr {$y - 0.15}] [expr {$xr + 0.2}] [expr {$y + 0.15}]
    }
}
# each Metal4 vertical from its lowest to its highest point, Via3 onto each track it joins
foreach net [array names x4] {
    set ys {}
    foreach ch {lo mid hi} { if {[info exists ${ch}($net)]} { lappend ys [set ${ch}($net)] } }
    if {$net eq "vdd"} { lappend ys $yvdd; vias $x4($net) $yvdd 1 4 }
    if {$net eq "vss"} { lappend ys $yvss; vias $x4($net) $yvss 1 4 }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x4($net) - 0.15}] [lindex $ys 0] [expr {$x4($net) + 0.15}] [lindex $ys end]
    foreach y $ys { vias $x4($net) $y 3 4 }
}

# ==== ports, on metal at the cell's edge ====================================================
label_on metal1 [expr {$xedge + 0.2}] $yvdd vdd
label_on metal1 [expr {$xedge + 0.2}] $yvss vss
label_on metal3 [expr {$xedge + 0.2}] $mid(en) en
label_on metal3 [expr {$xedge + 0.2}] $mid(vfast) vfast
label_on metal3 [expr {$xedge + 0.2}] $mid(ibv) ibv
label_on metal3 [expr {$xedge + 0.2}] $hi(vmid) vmid
# vres: a port of the block with no device on it (the replica's gates both sit on vfast)
rect metal3 $xedge [expr {$mid(vs) + 0.65}] [expr {$xedge + 0.6}] [expr {$mid(vs) + 0.95}]
label_on metal3 [expr {$xedge + 0.2}] [expr {$mid(vs) + 0.8}] vres

select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write ../ts_vmid.gds
puts "ts_vmid: wrote $out/ts_vmid.mag and build/layout/ts_vmid.gds"
quit -noprompt
