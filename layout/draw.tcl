# Drawing helpers shared by the block scripts layout/<block>.tcl (all coordinates in um).
# Sourced from the project's root before a script changes to its run folder.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# A square pad of side s centred on (x, y).
proc pad {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# Via stack from metal a to metal b (1..5) at (x, y): 0.4 um pads on each metal, 0.26 um cuts.
proc vias {x y a b} {
    for {set m $a} {$m <= $b} {incr m} { pad metal$m $x $y 0.4 }
    for {set m $a} {$m < $b} {incr m} { pad via$m $x $y 0.26 }
}
# TopVia1 from Metal5 to TopMetal1 at (x, y).
proc topvia {x y} {
    pad metal5 $x $y 0.9
    pad metal6 $x $y 1.8
    pad via5 $x $y 0.62
}
# Place a generated device with its own origin at (x, y) in the edit cell ($editcell).
proc device {gen name x y args} {
    set g [magic::gencell_makecell sg13g2::$gen {*}$args]
    global editcell
    load $editcell
    box 0 0 0 0
    getcell $g child 0 0 parent ${x}um ${y}um
    identify $name
    load $editcell
}
# A port: a label on metal at (x, y).
proc label_on {layer x y text} {
    box ${x}um ${y}um ${x}um ${y}um
    label $text FreeSans 0.2um 0 0 0 c $layer
    port make
}
