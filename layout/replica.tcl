# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/replica.tcl

# replica cells from row 0 up, and the rblr gate capacitor, as in cells/replica.sp
set replica_rows 2
set cap_w 2.0
set cap_l 1.0

set procedures_only 1
source [file join [file dirname [info script]] column.tcl]

proc cut {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    erase $layer
}

set rows 16
set top [expr {$rows * $H}]

begin replica

# cells: replica rows onto the rwlr strap, every other wordline onto the vss bitline strap
for {set row 0} {$row < $rows} {incr row} {
    set oy [expr {$row * $H}]
    set flip [expr {$row % 2}]
    set replica [expr {$row < $replica_rows}]
    bitcell $replica

    # the cells are interchangeable in the schematic, so the storage nodes take
    # their names from labels, for the benches' .ic
    lab xcell${row}_q m1 2.40 0.815 2.70 1.045
    lab xcell${row}_qb li 1.665 0.60 1.835 0.75

    # wordlines stop short of the left edge, so that the column can abut column 15
    # without joining its wordlines
    cut m1 0 0.445 0.14 0.675
    cut m1 0 1.185 0.14 1.415

    # wwl: via1 onto the vss line, the wordline widened away from the q strap
    r m1 2.95 1.185 3.27 1.445
    r via1 2.98 1.185 3.24 1.445

    if {$replica} {
        r m1 3.44 0.415 3.76 0.675
        r via1 3.47 0.415 3.73 0.675
    } else {
        # rwl straight down to the vss stack
        r m1 2.98 0.16 3.24 0.445
    }
}
set oy 0
set flip 0

bitlines $top

# rwlr strap over the replica rows
set last [expr {$replica_rows - 1}]
set oy [expr {$last * $H}]
set flip [expr {$last % 2}]
set strap_top [expr {max([fy 0.415], [fy 0.675]) + 0.03}]
set oy 0
set flip 0
lab rwlr m2 3.47 0.385 3.73 $strap_top

set rptop [readpath $top srep]

# srep up to the detector, beside the vss line
via1 2.65 2.36

writedriver 0
vddp_strap $rptop

# d and wen to the vss contacts below them
r li 1.52 -1.55 1.69 -0.975
r li 3.37 -2.10 3.54 -0.975

# rblr gate capacitor above the read path: horizontal gates of at most 2.98 um
# between contact rows, joined by a poly spine on the left
set fingers [expr {int(ceil($cap_w / 2.98 - 1e-9))}]
set finger_w [expr {round($cap_w / $fingers / 0.005) * 0.005}]
set row_h 0.29
set pitch [expr {$cap_l + $row_h}]
set cap_h [expr {$fingers * $pitch + $row_h}]
set x0 0.55
set x1 [expr {$x0 + $finger_w}]
set oy [expr {$top + 3.95}]

r ndiff $x0 0 $x1 $cap_h
for {set i 0} {$i < $fingers} {incr i} {
    set y [expr {$row_h + $i * $pitch}]
    r poly 0.11 $y [expr {$x1 + 0.13}] [expr {$y + $cap_l}]
}

# gate to rblr
set gate_y [expr {$row_h + $cap_l / 2 - 0.085}]
set spine_bottom [expr {min($row_h, $gate_y - 0.08)}]
set spine_top [expr {max($cap_h - $row_h, $gate_y + 0.25)}]
r poly 0.11 $spine_bottom 0.46 $spine_top
con pc 0.175 $gate_y
stack 0.26 [expr {$gate_y + 0.085}]
r m2 0.13 [expr {$top - $oy + 1.455}] 0.39 [expr {$gate_y + 0.245}]

# substrate tap on the right, joined in li to every contact row
r psd 3.80 0 4.25 $cap_h
for {set y 0.12} {$y + 0.29 <= $cap_h} {set y [expr {$y + 0.34}]} {
    r psc 3.94 $y 4.11 [expr {$y + 0.17}]
}
r li 3.94 0 4.11 $cap_h
for {set i 0} {$i <= $fingers} {incr i} {
    set y [expr {$i * $pitch + 0.06}]
    for {set x [expr {$x0 + 0.10}]} {$x + 0.23 <= $x1} {set x [expr {$x + 0.34}]} {
        r ndc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
    r li [expr {$x0 + 0.02}] $y 4.11 [expr {$y + 0.17}]
}

# channel and tap to the vss line of the column
stack 3.11 0.145
r m2 2.98 [expr {$top - $oy + 0.97}] 3.24 0.305

# detector above the capacitor: two inverters on a shared source, srep into the
# right gate and sout from the left drain
set srep_bottom [expr {$top + 2.2 - $oy - $cap_h}]
set oy [expr {$oy + $cap_h}]
set dx 1.47
set dx1 [expr {$dx + 1.67}]
r ndiff $dx 0.6 $dx1 1.02
r pdiff $dx 1.62 $dx1 2.46
foreach g {0.29 0.98} {
    r poly [expr {$dx + $g}] 0.47 [expr {$dx + $g + 0.4}] 2.59
}
foreach x {0.06 0.75 1.44} {
    con ndc [expr {$dx + $x}] 0.725
    con pdc [expr {$dx + $x}] 1.955
}

# drains
r li [expr {$dx + 0.06}] 0.645 [expr {$dx + 0.23}] 2.205
r li [expr {$dx + 1.44}] 0.645 [expr {$dx + 1.61}] 2.205
mcon [expr {$dx + 0.06}] 1.21
lab sout m1 $dx 1.07 [expr {$dx + 0.29}] 1.52

# detb to the left gate, its contact moved right on a wider pad so that the li
# keeps 0.17 from the sout drain
r poly [expr {$dx + 0.29}] 1.16 [expr {$dx + 0.77}] 1.43
r pc [expr {$dx + 0.52}] 1.21 [expr {$dx + 0.69}] 1.38
r li [expr {$dx + 0.44}] 1.21 [expr {$dx + 1.61}] 1.38

# srep to the right gate below the pull-down
r poly [expr {$dx + 0.98}] 0.14 [expr {$dx + 1.38}] 0.47
con pc [expr {$dx + 1.095}] 0.22
stack [expr {$dx + 1.18}] 0.305
r m2 [expr {$dx + 1.05}] $srep_bottom [expr {$dx + 1.31}] 0.465

# source to vss on the capacitor's top contact row
r li [expr {$dx + 0.75}] [expr {0.06 - $row_h}] [expr {$dx + 0.92}] 0.975

# source to a vddp rail of its own, fed by the strap
# the n-well tap runs over the pfets, so it keeps 0.29 from them (diff/tap.3)
r li [expr {$dx + 0.75}] 1.875 [expr {$dx + 0.92}] 3.07
r nsd $dx 2.75 $dx1 3.07
r li $dx 2.75 $dx1 3.07
foreach x {0.3 1.2} {
    r nsc [expr {$dx + $x}] 2.825 [expr {$dx + $x + 0.17}] 2.995
}
foreach x {0.3 0.75 1.2} {
    mcon [expr {$dx + $x}] 2.825
}
r m1 0 2.75 $W 3.07
r nwell 0 1.44 $W 3.25
via1 1.75 2.91
r m2 1.61 2.725 1.89 3.095
r via2 1.61 2.77 1.89 3.05
r m3 1.58 [expr {$rptop - $oy}] 1.92 3.095
set oy 0

finish replica
