# ts_bias: the constant-gm reference of bobtherm with its stacked-diode start-up, drawn from the kit's generators.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ts_bias.tcl
# Writes build/layout/ts_bias/ts_bias.mag (with its subcells) and build/layout/ts_bias.gds.
#
# Floorplan (um, origin at the lower left corner), rows bottom to top, channels between them:
#   C0  vss tie; N4's sources and drains
#   N4  MSD2 (0.3/15), then the switches MENS MVD MND
#   C1  N4's gates | vss tie | N1's sources and drains (y, ns, nb)
#   N1  MR1 and MR2 in one symmetric row: D R2 R2 R2 R2 R1 R2 R2 R2 R2 D (4/1 each, pitch 2.2)
#   C2  N1's gates | vss tie | N2's sources and drains
#   N2  D MNO1..MNO5 MNK D at N1's pitch and orientation, then the cascode MCAS MCB1 MCB2
#   C3  N2's gates | vss tie | N3's sources and drains
#   N3  MSD1 (0.3/15), then the switches MSEN MST MKD MIN
#   C4  N3's gates | n-well edge, vdd tie | P2's sources and drains
#   P2  MSP/MSO (one diffusion, shared source), MPC2 MPC, the switches MIP MSU MPU, MSK
#   C5  P2's gates | vdd tie | P1's sources and drains
#   P1  the PMOS mirror: one diffusion of ten 1/2 fingers, D MPO1 MP1 MP2 MPO2 D
#   C6  P1's gates | vdd tie
#   RR  right of rows N1 to N3: five 0.5 x 26 um rppd segments in series, a dummy at each end.
# Wiring: every device terminal rises (gates) or falls (sources, drains) on Metal2 to a Metal3 lane
# of its net in the channel next to its row; a net in more than one channel joins its lanes on a
# Metal4 riser. Lanes and risers are placed by the script (first free lane, nearest free riser
# track), not by a router: the devices and the order of each row are drawn by hand above.
# The ties are Metal1 strips over p+ (vss) or n+ in the n-well (vdd), one in every channel; vss's
# strips meet on a Metal1 spine at the left edge below the n-well, vdd's on one above it.
# Ports: Metal3 lanes brought out to the left edge (ib ibv ibs ibk en), Metal1 spines (vdd vss).

set out build/layout/ts_bias
file mkdir $out
# start clean: stale subcells on disk would be read back in place of the new ones
foreach f [glob -nocomplain $out/*.mag] { file delete $f }
cd $out

box 0 0 0 0
load ts_bias -silent
snap internal
set editcell ts_bias

# ---- drawing helpers (all coordinates in um) ---------------------------------------------
proc f3 {v} { return [format %.3f $v] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [f3 $x1]um [f3 $y1]um [f3 $x2]um [f3 $y2]um
    paint $layer
}
# A via of the kit's minimum (0.2 um drawn, one 0.19 um cut) centred on (x, y).
proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
# Place a generated device with its own origin at (x, y).
proc device {gen name x y args} {
    set g [magic::gencell_makecell sg13g2::$gen {*}$args]
    global editcell
    load $editcell
    box 0 0 0 0
    getcell $g child 0 0 parent [f3 $x]um [f3 $y]um
    identify $name
    load $editcell
}
proc label_on {layer x y text} {
    box [f3 $x]um [f3 $y]um [f3 $x]um [f3 $y]um
    label $text FreeSans 0.2um 0 0 0 c $layer
    port make
}

# ---- the terminals' geometry, as the generators draw them (topc 1 botc 0) ----------------
# Source/drain column i of an nf-finger device at x0 + (2 i - nf) cx, its via at y0 - 0.095;
# gate j at x0 + (2 j + 1 - nf) cx, its contact at y0 + w/2 + 0.125. cx = l/2 + 0.19, 0.03 more
# under w 0.3 um (the generator widens the contact diffusion); w 0.15 um sits 0.04 lower.
proc geom {w l} {
    set cx [expr {$l / 2.0 + 0.19 + ($w < 0.3 ? 0.03 : 0.0)}]
    set cy [expr {$w < 0.2 ? -0.135 : -0.095}]
    set gy [expr {$w < 0.2 ? 0.235 : $w / 2.0 + 0.125}]
    return [list $cx $cy $gy]
}


# Terminals: {net x y dir row}: dir up (a gate, into the channel above its row) or down (a
# source or drain, into the channel below). Row r lies between channels r (below) and r + 1.
set terms {}
set dry 1
# A row: devices {name gen w l nf x {column nets} {gate nets}}; every diffusion's bottom at base.
# Returns the row's top (the highest gate via's Metal2).
proc place_row {r row base} {
    global terms dry
    set top $base
    foreach d $row {
        lassign $d name gen w l nf x cols gates
        lassign [geom $w $l] cx cy gy
        # the generators centre w on y0 - 0.095 (w 0.15: the contact diffusion on y0 - 0.135)
        set y0 [expr {$w < 0.2 ? $base + 0.285 : $base + $w / 2.0 + 0.095}]
        # short gates get no via from the generator (its Metal2 would sit 0.1 um from the
        # columns'); a Metal1 stub up from the contact carries the via clear of them
        set short [expr {$l < 0.5}]
        if {!$dry} {
            if {$short} {
                device $gen $name $x $y0 w $w l $l nf $nf topc 1 botc 0 viagate 0
            } else {
                device $gen $name $x $y0 w $w l $l nf $nf topc 1 botc 0
            }
        }
        for {set i 0} {$i <= $nf} {incr i} {
            # narrow columns: the generator's Metal1 is under the minimum area (M1.d); lengthen
            # it downwards, away from the gate contacts
            if {!$dry && $w < 0.6} {
                set xc [expr {$x + (2 * $i - $nf) * $cx}]
                rect metal1 [expr {$xc - 0.13}] [expr {$y0 + $cy}] [expr {$xc + 0.13}] [expr {$y0 - $w / 2.0 - 0.35}]
            }
            lappend terms [list [lindex $cols $i] [expr {$x + (2 * $i - $nf) * $cx}] [expr {$y0 + $cy}] down $r]
        }
        for {set j 0} {$j < $nf} {incr j} {
            set xg [expr {$x + (2 * $j + 1 - $nf) * $cx}]
            set yg [expr {$y0 + $gy}]
            if {$short} {
                if {!$dry} {
                    rect metal1 [expr {$xg - 0.13}] [expr {$yg - 0.05}] [expr {$xg + 0.13}] [expr {$yg + 0.6}]
                    via via1 $xg [expr {$yg + 0.45}]
                    rect metal2 [expr {$xg - 0.1}] [expr {$yg + 0.3}] [expr {$xg + 0.1}] [expr {$yg + 0.6}]
                }
                set yg [expr {$yg + 0.45}]
                set t [expr {$yg + 0.15}]
            } else {
                set t [expr {$y0 + $w / 2.0 + 0.27}]
            }
            if {$t > $top} { set top $t }
            lappend terms [list [lindex $gates $j] $xg $yg up $r]
        }
    }
    return $top
}

# ==== the rows =============================================================================
set X0 3.0
set p 2.2
proc ux {i} { global X0 p; return [expr {$X0 + $p * $i}] }
set rows {}

# N1: the constant-gm pair, common centroid in one row: MR1 (4/1) at the centre, MR2's eight
# units (4/1 each, m=8) four on each side, a dummy at each end (all its terminals on vss, so that
# every unit sees the same neighbours). All units drawn alike, drain on the left: one orientation.
set n1 {}
for {set i 0} {$i <= 10} {incr i} {
    if {$i == 0 || $i == 10} {
        lappend n1 [list xdn1_$i sg13_lv_nmos 4 1 1 [ux $i] {vss vss} {vss}]
    } elseif {$i == 5} {
        lappend n1 [list xmr1 sg13_lv_nmos 4 1 1 [ux $i] {nb vss} {nb}]
    } else {
        lappend n1 [list xmr2_$i sg13_lv_nmos 4 1 1 [ux $i] {y ns} {nb}]
    }
}

# N2: ibk's series copies MNO1..MNO5 (4/1 each, MR1's unit) and MNK (4/1, 1:1 of MR1) at N1's
# pitch, in N1's orientation right above it, dummies at both ends; then the cascode MCAS (2/1) and
# its gate stack MCB1, MCB2 (1/1 each) in the same slots.
set n2 [list [list xdn2_0 sg13_lv_nmos 4 1 1 [ux 0] {vss vss} {vss}]]
set chain {ibk ko1 ko2 ko3 ko4 vss}
for {set k 1} {$k <= 5} {incr k} {
    lappend n2 [list xmno$k sg13_lv_nmos 4 1 1 [ux $k] [lrange $chain [expr {$k - 1}] $k] {nb}]
}
lappend n2 [list xmnk sg13_lv_nmos 4 1 1 [ux 6] {kick vss} {nb}]
lappend n2 [list xdn2_7 sg13_lv_nmos 4 1 1 [ux 7] {vss vss} {vss}]
lappend n2 [list xmcas sg13_lv_nmos 2 1 1 [ux 8] {yc y} {vc}]
lappend n2 [list xmcb1 sg13_lv_nmos 1 1 1 [ux 9] {vc cb} {vc}]
lappend n2 [list xmcb2 sg13_lv_nmos 1 1 1 [ux 10] {cb vss} {cb}]

# N3, N4: the stacked-diode start-up branch, MSD1 and MSD2 (0.3/15 each) at the same x so that
# their sm columns share one riser, and the small switches beside them (minimum length, 1.2 um
# apart); the switches stay short and next to the nets they cut.
set xsd [expr {$X0 - 0.84 + 7.84}]
set xs0 [expr {$X0 + 15.84}]
proc sx {i} { global xs0; return [expr {$xs0 + 1.2 * $i}] }
set n3 [list \
    [list xmsd1 sg13_lv_nmos 0.3 15 1 $xsd {sm sd} {sd}] \
    [list xmsen sg13_lv_nmos 0.3 0.13 1 [sx 0] {sd sp} {en}] \
    [list xmst sg13_lv_nmos 0.3 0.13 1 [sx 1] {nb np} {kick}] \
    [list xmkd sg13_lv_nmos 0.3 0.13 1 [sx 2] {kick vss} {enb}] \
    [list xmin sg13_lv_nmos 0.15 0.13 1 [sx 3] {enb vss} {en}]]
set n4 [list \
    [list xmsd2 sg13_lv_nmos 0.3 15 1 $xsd {sm vss} {sd}] \
    [list xmens sg13_lv_nmos 1 0.13 1 [sx 0] {yc np} {en}] \
    [list xmvd sg13_lv_nmos 0.3 0.13 1 [sx 1] {vc vss} {enb}] \
    [list xmnd sg13_lv_nmos 0.3 0.13 1 [sx 2] {nb vss} {enb}]]

# P1: the PMOS mirror, one diffusion of ten 1/2 fingers over N1's centre: a dummy finger at each
# end (gate, source and drain on vdd), and MPO1 MP1 MP2 MPO2 (2/2 each: two 1/2 fingers about
# their own drain), the reference pair MP1/MP2 in the middle, the outputs ib and ibv beside it.
set p1 [list [list xmp sg13_lv_pmos 1 2 10 [ux 5] \
    {vdd vdd ib vdd nb vdd np vdd ibv vdd vdd} {vdd np np np np np np np np vdd}]]

# P2: MSP and MSO (2/2 each, the start-up mirror 1:1) on one diffusion about their common source,
# then MSK (0.5/2), MPC2 (0.25/2), MPC (1/2) and the en switches MIP (0.3/0.3), MSU, MPU.
set p2 {}
set x [expr {$X0 - 0.84}]
foreach d {
    {xmsp sg13_lv_pmos 2 2 2 {sp vdd ibs} {sp sp}}
    {xmpc2 sg13_lv_pmos 0.25 2 1 {vc vdd} {sp}}
    {xmpc sg13_lv_pmos 1 2 1 {vc vdd} {np}}
    {xmip sg13_lv_pmos 0.3 0.3 1 {enb vdd} {en}}
    {xmsu sg13_lv_pmos 0.3 0.13 1 {sp vdd} {en}}
    {xmpu sg13_lv_pmos 0.3 0.13 1 {np vdd} {en}}
    {xmsk sg13_lv_pmos 0.5 2 1 {kick vdd} {sp}}
} {
    lassign $d name gen w l nf cols gates
    set half [expr {$nf * [lindex [geom $w $l] 0] + 0.15}]
    set x [expr {$x + $half}]
    lappend p2 [list $name $gen $w $l $nf $x $cols $gates]
    set x [expr {$x + $half + 0.6}]
}
# Rows bottom to top. N3 (MST, MKD) right under P2 (MSK) and over N2 (MNK): the start-up's
# kick node, pulled up by MSK's few tens of nA, stays within channels 2 and 3 (its wiring slowed
# the start 3x when N4 sat between N3 and the PMOS rows). N4 goes to the bottom.
set rows [list $n4 $n1 $n2 $n3 $p2 $p1]
set nrows [llength $rows]
set prow 4   ;# the first PMOS row: channel 4 holds the n-well's edge
set rrow 1   ;# N1: the resistor's heads fall into its channel

# RR: five 0.5 x 26 um rppd segments in series (130 um in all as design/xschem/ts_bias.sch; LVS
# merges them), 1.25 um apart (EXTBlock's 0.31 um spacing, EXTB.b), right of N1..N3 and clear of
# the n-well, a shorted dummy segment at each end. The first segment's bottom head is ns; the
# last one's top head joins the right dummy on vss. Each of the four inner joints adds two heads
# (about 70 ohm each, the model's rzspec / w) to the schematic's one piece: +0.8 % in all.
set nseg 5
set rl 26.0
set xr0 [expr {[ux 10] + 0.84 + 2.6}]
proc rx {k} { global xr0; return [expr {$xr0 + 1.25 * $k}] }

# ---- pass 1: every terminal's x, so that lanes and risers can be laid out -----------------
for {set r 0} {$r < $nrows} {incr r} { place_row $r [lindex $rows $r] 0.0 }
proc res_terms {yh} {
    global terms nseg rrow
    # the resistor's bottom heads fall into N1's channel like N1's drains
    lappend terms [list ns [rx 1] $yh down $rrow]
    lappend terms [list vss [rx 0] $yh down $rrow]
    lappend terms [list vss [rx [expr {$nseg + 1}]] $yh down $rrow]
}
res_terms 0.0

# groups: (channel, zone, net) -> the drops' xs. zone lo: gates of the row below; hi: sources
# and drains of the row above. vss and vdd land on the tie strip of their channel instead.
set ports {ib ibv ibs ibk en}
set XL 0.0
array set grp {}
foreach t $terms {
    lassign $t net x y dir r
    if {$net in {vss vdd}} continue
    if {$dir eq "up"} { set key [list [expr {$r + 1}] lo $net] } else { set key [list $r hi $net] }
    lappend grp($key) $x
}
# a net in two or more groups gets a Metal4 riser: near the middle of its groups' common span,
# on a free track 0.5 um from any other riser
array set netgroups {}
foreach key [array names grp] { lappend netgroups([lindex $key 2]) $key }
set risers {}
set rsep 1.5   ;# um between risers: at 0.5 kick took 2.2 fF from nb
array set riser {}
foreach net [lsort [array names netgroups]] {
    if {[llength $netgroups($net)] < 2} continue
    set lo -1e9; set hi 1e9; set sum 0.0; set n 0
    foreach key $netgroups($net) {
        set a [tcl::mathfunc::min {*}$grp($key)]
        set b [tcl::mathfunc::max {*}$grp($key)]
        if {$a > $lo} { set lo $a }
        if {$b < $hi} { set hi $b }
        set sum [expr {$sum + ($a + $b) / 2.0}]; incr n
    }
    set want [expr {$lo <= $hi ? ($lo + $hi) / 2.0 : $sum / $n}]
    set want [expr {round($want / 0.05) * 0.05}]
    for {set k 0} {$k < 1000} {incr k} {
        set c [expr {$want + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.05}]
        set ok 1
        foreach o $risers { if {abs($o - $c) < $rsep} { set ok 0; break } }
        if {$ok} break
    }
    set riser($net) $c
    lappend risers $c
}
# lanes: each group's Metal3 interval covers its drops, its riser and, for a port, the left
# edge; it takes the first lane of its channel and zone that is free 0.6 um before it
array set span {}
foreach key [array names grp] {
    set net [lindex $key 2]
    set xs $grp($key)
    if {[info exists riser($net)]} { lappend xs $riser($net) }
    set a [tcl::mathfunc::min {*}$xs]
    set b [tcl::mathfunc::max {*}$xs]
    if {$net in $ports} { set a [expr {$XL + 0.15}] }
    if {$b - $a < 0.5} { set b [expr {$a + 0.5}] }
    set span($key) [list $a $b]
}
proc bystart {k1 k2} {
    global span
    set d [expr {[lindex $span($k1) 0] - [lindex $span($k2) 0]}]
    return [expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}]
}
array set lane {}
array set nlanes {}
foreach key [lsort -command bystart [array names grp]] {
    lassign $key ch zone net
    lassign $span($key) a b
    set cz "$ch,$zone"
    if {![info exists nlanes($cz)]} { set nlanes($cz) 0 }
    for {set L 0} {$L < $nlanes($cz)} {incr L} {
        if {$laneend($cz,$L) + 0.6 <= $a} break
    }
    if {$L == $nlanes($cz)} { incr nlanes($cz) }
    set laneend($cz,$L) $b
    set lane($key) $L
}
proc nl {ch zone} {
    global nlanes
    if {[info exists nlanes($ch,$zone)]} { return $nlanes($ch,$zone) }
    return 0
}

# ---- pass 2: the rows and channels from the bottom up -------------------------------------
# A channel: its lo lanes 0.45 um over the row below, 0.5 um apart; the tie strip 0.6 um over
# them (0.8 um in channel 4, where the n-well begins 0.45 um under the strip); its hi lanes
# 0.6 um over the strip; the next row's diffusions 0.45 um over the last of them.
set dry 0
set terms {}
set cur 0.0
for {set ch 0} {$ch <= $nrows} {incr ch} {
    set nlo [nl $ch lo]
    for {set L 0} {$L < $nlo} {incr L} { set laney($ch,lo,$L) [expr {$cur + 0.45 + 0.5 * $L}] }
    if {$ch == 0} {
        set ys 0.4
    } elseif {$ch == $prow} {
        set ys [expr {$nlo ? $laney($ch,lo,[expr {$nlo - 1}]) + 0.8 : $cur + 0.8}]
        set ywell [expr {$ys - 0.45}]
    } else {
        set ys [expr {$nlo ? $laney($ch,lo,[expr {$nlo - 1}]) + 0.6 : $cur + 0.6}]
    }
    set strip($ch) $ys
    set nhi [nl $ch hi]
    for {set L 0} {$L < $nhi} {incr L} { set laney($ch,hi,$L) [expr {$ys + 0.6 + 0.5 * $L}] }
    if {$ch == $nrows} { set ytop [expr {$ys + 0.45}]; break }
    set base [expr {$nhi ? $laney($ch,hi,[expr {$nhi - 1}]) + 0.45 : $ys + 0.6}]
    set rowbase($ch) $base
    set cur [place_row $ch [lindex $rows $ch] $base]
}

# the resistor, its bottom heads 0.3 um over N1's base
set yh [expr {$rowbase($rrow) + 0.3}]
set yr [expr {$yh + $rl / 2.0 + 0.24}]
set yt [expr {$yr + $rl / 2.0 + 0.24}]
for {set k 0} {$k <= $nseg + 1} {incr k} {
    device rppd xrr_$k [rx $k] $yr w 0.5 l $rl bar 0 guard 0
}
# Metal2 over every head: the generator's own pad is under the minimum area (M2.d)
for {set k 0} {$k <= $nseg + 1} {incr k} {
    foreach y [list $yh $yt] { rect metal2 [expr {[rx $k] - 0.2}] [expr {$y - 0.2}] [expr {[rx $k] + 0.2}] [expr {$y + 0.2}] }
}
# series links on Metal1 over the heads: segment a to a + 1 at the top for odd a, at the bottom
# for even a; the last segment to the right dummy (vss)
for {set a 1} {$a <= $nseg} {incr a} {
    set y [expr {$a % 2 ? $yt : $yh}]
    rect metal1 [expr {[rx $a] - 0.23}] [expr {$y - 0.145}] [expr {[rx [expr {$a + 1}]] + 0.23}] [expr {$y + 0.145}]
}
# the dummies: top head to bottom head on Metal1 along their outer side
foreach {k s} [list 0 -1 [expr {$nseg + 1}] 1] {
    set xo [expr {[rx $k] + $s * 0.55}]
    rect metal1 [expr {$xo - 0.15}] [expr {$yh - 0.145}] [expr {$xo + 0.15}] [expr {$yt + 0.145}]
    foreach y [list $yh $yt] { rect metal1 [rx $k] [expr {$y - 0.145}] $xo [expr {$y + 0.145}] }
}
res_terms $yh

# ---- wiring -----------------------------------------------------------------------------
array set chmax {}
array set devmax {}
foreach t $terms {
    lassign $t net x y dir r
    set ch [expr {$dir eq "up" ? $r + 1 : $r}]
    if {![info exists chmax($ch)] || $x > $chmax($ch)} { set chmax($ch) $x }
    if {$x < [rx 0] - 0.5 && (![info exists devmax($ch)] || $x > $devmax($ch))} { set devmax($ch) $x }
    if {$net in {vss vdd}} {
        # down (or up) to the tie strip, Via1 onto it
        set ys $strip($ch)
        set e [expr {$dir eq "up" ? $ys + 0.145 : $ys - 0.145}]
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $e
        via via1 $x $ys
        continue
    }
    set zone [expr {$dir eq "up" ? "lo" : "hi"}]
    set ly $laney($ch,$zone,$lane([list $ch $zone $net]))
    set e [expr {$dir eq "up" ? $ly + 0.145 : $ly - 0.145}]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $e
    via via2 $x $ly
}
# the lanes on Metal3
array set netlanes {}
foreach key [array names grp] {
    lassign $key ch zone net
    set ly $laney($ch,$zone,$lane($key))
    lassign $span($key) a b
    set a [expr {$net in $ports ? $XL : $a - 0.15}]
    rect metal3 $a [expr {$ly - 0.1}] [expr {$b + 0.15}] [expr {$ly + 0.1}]
    lappend netlanes($net) $ly
}
# the risers on Metal4, Via3 onto each of their net's lanes
foreach net [array names riser] {
    set xr $riser($net)
    set ys [lsort -real $netlanes($net)]
    rect metal4 [expr {$xr - 0.1}] [expr {[lindex $ys 0] - 0.145}] [expr {$xr + 0.1}] [expr {[lindex $ys end] + 0.145}]
    foreach ly $ys { via via3 $xr $ly }
}
# tie strips: Metal1 from the left spine over p+ (vss, channels 0..3) or n+ (vdd, 4..6); the
# diffusion stays under the transistors' span (none under the resistor)
set xd0 [expr {$XL + 0.7}]
for {set ch 0} {$ch <= $nrows} {incr ch} {
    set ys $strip($ch)
    set xe [expr {[info exists chmax($ch)] ? $chmax($ch) + 0.3 : [ux 10]}]
    set xd [expr {[info exists devmax($ch)] ? $devmax($ch) + 0.3 : [ux 10]}]
    if {$xe < $xd} { set xe $xd }
    rect metal1 $XL [expr {$ys - 0.2}] $xe [expr {$ys + 0.2}]
    if {$ch < $prow} {
        rect psd $xd0 [expr {$ys - 0.15}] $xd [expr {$ys + 0.15}]
        rect psc [expr {$xd0 + 0.1}] [expr {$ys - 0.08}] [expr {$xd - 0.1}] [expr {$ys + 0.08}]
    } else {
        rect nsd $xd0 [expr {$ys - 0.15}] $xd [expr {$ys + 0.15}]
        rect nsc [expr {$xd0 + 0.1}] [expr {$ys - 0.08}] [expr {$xd - 0.1}] [expr {$ys + 0.08}]
        if {![info exists xwell] || $xd > $xwell} { set xwell $xd }
    }
}
# the spines: vss over channels 0..3, vdd over 4..6, both at the left edge
rect metal1 $XL [expr {$strip(0) - 0.2}] [expr {$XL + 0.4}] [expr {$strip([expr {$prow - 1}]) + 0.2}]
rect metal1 $XL [expr {$strip($prow) - 0.2}] [expr {$XL + 0.4}] [expr {$strip($nrows) + 0.2}]
# one n-well over both PMOS rows and their ties (the generators' own wells lie inside it)
rect nwell [expr {$xd0 - 0.4}] $ywell [expr {$xwell + 0.6}] $ytop

# ==== ports, on metal at the left edge ======================================================
foreach net $ports {
    set ly [lindex [lsort -real $netlanes($net)] 0]
    label_on metal3 [expr {$XL + 0.1}] $ly $net
}
label_on metal1 [expr {$XL + 0.2}] $strip(0) vss
label_on metal1 [expr {$XL + 0.2}] $strip($prow) vdd

select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write ../ts_bias.gds
puts "ts_bias: [format %.2f [expr {[rx [expr {$nseg + 1}]] + 0.75 - $XL}]] x [format %.2f $ytop] um"
foreach ch [lsort [array names strip]] { puts "ts_bias: channel $ch strip at $strip($ch)" }
foreach net [lsort [array names riser]] { puts "ts_bias: riser $net at $riser($net)" }
puts "ts_bias: resistor from $yh to $yt"
puts "ts_bias: wrote $out/ts_bias.mag and build/layout/ts_bias.gds"
quit -noprompt
