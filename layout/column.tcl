# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column.tcl
# layout/replica.tcl sources this file with procedures_only set, to draw the replica from the same cells

set H 1.905
set W 4.40

# frame of the shapes painted next: a row of cells is mirrored when flip is 1
set oy 0
set flip 0

proc fy {y} {
    global oy flip H
    if {$flip} { return [expr {$oy + $H - $y}] }
    return [expr {$oy + $y}]
}

proc place {x1 y1 x2 y2} {
    global unit
    set ya [fy $y1]
    set yb [fy $y2]
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    box values {*}[lmap v [list $x1 $ya $x2 $yb] {expr {round($v * $unit)}}]
}

proc r {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc lab {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# contact with its local interconnect, 0.08 past the cut along y
proc con {type x y} {
    r $type $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    r li $x [expr {$y - 0.08}] [expr {$x + 0.17}] [expr {$y + 0.25}]
}

proc mcon {x y} {
    r mcon $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# metal1 pad and via1 centred on (x, y)
proc via1 {x y} {
    r m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# local interconnect up to metal2
proc stack {x y} {
    mcon [expr {$x - 0.085}] [expr {$y - 0.085}]
    via1 $x $y
}

proc begin {name} {
    global unit
    load $name -force
    drc off
    # box values then reads internal units, whatever the grid
    units internal
    box 0 0 1um 1um
    set unit [lindex [box values] 2]
}

# the cell name in the GDS takes the path of a save, so save from the output folder
proc finish {name} {
    file mkdir build/layout
    cd build/layout
    save $name
    gds write $name.gds
    quit -noprompt
}

# bit cell, read stack and storage pull-downs along the bottom, pull-ups along the top
# a replica cell has its read pull-down's gate cut from q and tied to vdda
proc bitcell {{replica 0}} {
    global H W

    # pull-down and write strings, with shared stubs across the row edge
    r ndiff 0.135 0.235 2.365 0.655
    r ndiff 3.11 0.235 4.265 0.655
    foreach x {0.135 1.135 2.115 2.985 4.015} {
        r ndiff $x -0.235 [expr {$x + 0.25}] 0.235
        con ndc [expr {$x + 0.04}] -0.085
    }

    # substrate tap butted against a vss stub, the string kept 0.125 clear of it
    # and the stub widened so that the string still meets it 0.15 wide
    r ndiff 3.235 -0.235 3.26 0.235
    r psd 2.635 -0.235 2.985 0.235
    con psc 2.685 -0.085
    r li 2.685 -0.165 3.195 0.165

    # pull-ups, vdda stubs shared with the mirrored row
    r pdiff 1.135 1.25 1.875 1.67
    r pdiff 3.035 1.25 3.775 1.67
    foreach x {1.135 3.035} {
        r pdiff $x 1.67 [expr {$x + 0.25}] [expr {$H + 0.235}]
        con pdc [expr {$x + 0.04}] [expr {$H - 0.085}]
        mcon [expr {$x + 0.04}] [expr {$H - 0.085}]
    }

    # n-well tap on vdda
    r nsd 2.16 [expr {$H - 0.2}] 2.70 [expr {$H + 0.2}]
    con nsc 2.345 [expr {$H - 0.085}]
    mcon 2.345 [expr {$H - 0.085}]
    r nwell 0 1.07 $W [expr {$H + 0.835}]

    # gates: rwl, q (read pull-down), q (storage), wwl, qb (storage), wwl
    r poly 0.46 0.105 0.61 1.095
    r poly 0.40 0.765 0.67 1.095
    if {$replica} {
        # the read pull-down's gate runs up beside the pull-up to a contact of its own,
        # 0.235 from the pdiff so that the contact keeps 0.11 from the p implant, and
        # the q contact moves right to leave 0.21 of poly spacing
        r poly 0.91 0.105 1.06 1.635
        r poly 0.68 1.305 1.06 1.635
        r poly 1.27 0.765 1.61 1.095
        set qx 1.32
    } else {
        r poly 0.91 0.105 1.06 1.065
        r poly 0.91 0.795 1.61 1.065
        set qx 1.175
    }
    r poly 1.46 0.105 1.61 1.80
    r poly 1.89 0.105 2.04 1.095
    r poly 1.955 0.765 2.225 1.095
    r poly 3.36 0.105 3.51 1.80
    r poly 3.085 0.765 3.51 1.095
    r poly 3.79 0.105 3.94 1.095
    r poly 3.855 0.765 4.125 1.095
    foreach x [list 0.45 $qx 2.005 3.135 3.905] {
        con pc $x 0.845
    }

    # storage node contacts
    foreach x {1.665 3.565} {
        con ndc $x 0.36
        con pdc $x 1.375
        r li $x 0.28 [expr {$x + 0.17}] 1.625
    }

    # qb to the gate of the q inverter
    r li 1.665 0.36 3.305 0.53
    r li 3.135 0.36 3.305 1.095

    # q to the gates of the qb inverter and the read pull-down, over metal1
    mcon 1.175 0.845
    mcon 3.565 0.845
    r m1 1.115 0.815 3.795 1.045

    # replica: q reaches its moved contact in li, and the read pull-down gate goes up to the vdda rail
    if {$replica} {
        r li 1.175 0.765 1.32 1.095
        con pc 0.73 1.385
        r li 0.73 1.305 0.90 [expr {$H + 0.085}]
        mcon 0.73 [expr {$H - 0.085}]
    }

    # wordlines
    r li 0.45 0.475 0.62 1.095
    mcon 0.45 0.475
    foreach x {2.005 3.905} {
        r li $x 0.765 [expr {$x + 0.17}] 1.385
        mcon $x 1.215
    }
    r m1 0 0.445 $W 0.675
    r m1 0 1.185 $W 1.415

    # bitline and vss stacks on the lower edge, vdda rail on the upper edge
    foreach x {0.26 1.26 2.24 3.11 4.14} {
        stack $x 0
    }
    r m1 0 [expr {$H - 0.16}] $W [expr {$H + 0.16}]
    r via1 0.63 [expr {$H - 0.13}] 0.89 [expr {$H + 0.13}]
}

# bitlines and array supplies along the column
proc bitlines {top} {
    global H
    r m2 0.13 -0.16 0.39 [expr {$top + 1.455}]
    lab vdda m2 0.63 [expr {$H - 0.16}] 0.89 [expr {$top - $H + 0.16}]
    r m2 1.13 -0.62 1.39 [expr {$top + 0.16}]
    r m2 2.11 -1.03 2.37 [expr {$top + 0.16}]
    r m2 2.98 -0.62 3.24 [expr {$top + 0.97}]
    r m2 4.01 -1.43 4.27 [expr {$top + 0.16}]
}

# read path above the last row, in its own well on vddp; returns the top of its vddp strap
# out names the sense output, which the replica keeps internal
proc readpath {top {out sout}} {
    global oy flip W
    set oy $top
    set flip 0

    # sense inverter, its gate on rbl
    r ndiff 3.03 0.6 3.75 1.02
    r ndc 3.09 0.725 3.26 0.895
    con ndc 3.52 0.725
    r pdiff 3.03 1.62 3.75 2.88
    con pdc 3.09 2.165
    con pdc 3.52 2.165
    r poly 3.315 0.47 3.465 3.01
    r poly 2.95 1.13 3.465 1.46
    con pc 3.0 1.21
    mcon 3.0 1.21

    # substrate tap beside the sense pull-down
    r psd 2.36 0.6 2.76 1.02
    r psc 2.47 0.725 2.64 0.895
    r li 2.39 0.725 3.34 0.895
    stack 3.11 0.81

    # keeper, long channel, gate on sout
    r pdiff 1.19 1.62 2.76 2.04
    con pdc 1.25 1.745
    con pdc 2.53 1.745
    r poly 1.475 1.49 2.475 2.495
    con pc 1.9 2.275
    mcon 1.9 2.275

    # precharge
    r pdiff 0.20 1.62 0.92 2.46
    con pdc 0.26 1.955
    con pdc 0.69 1.745
    r poly 0.485 1.49 0.635 2.945
    r poly 0.485 2.615 0.92 2.945
    con pc 0.70 2.695
    mcon 0.70 2.695
    lab pre_b m1 0.60 2.665 0.97 2.895

    # rbl from the bitline to the precharge, keeper and sense gate
    r li 0.69 1.745 1.42 1.915
    r li 0.69 1.21 0.86 1.915
    mcon 0.69 1.21
    via1 0.26 1.295
    r m1 0.13 1.165 3.23 1.425

    # sout
    r li 3.52 0.645 3.69 2.415
    mcon 3.52 2.275
    lab $out m1 1.84 2.245 3.75 2.475

    # vddp rail with the n-well tap
    r li 3.09 2.085 3.26 3.39
    r li 2.53 1.665 2.70 3.39
    r li 0.26 1.875 0.43 3.39
    r nsd 1.2 3.07 2.7 3.39
    r li 1.2 3.07 2.7 3.39
    foreach x {1.5 2.2} {
        r nsc $x 3.145 [expr {$x + 0.17}] 3.315
    }
    foreach x {0.26 1.5 2.2 3.09} {
        mcon $x 3.145
    }
    r m1 0 3.07 $W 3.39
    r nwell 0 1.44 $W 3.57
    via1 1.75 3.23
    r m2 1.61 3.045 1.89 3.415
    r via2 1.61 3.09 1.89 3.37
    return [expr {$top + 3.415}]
}

# write driver below the first row: a nand2 pair on wen, then the inverter of d
# ports 0 leaves d and wen unlabelled, for a column that ties them
proc writedriver {{ports 1}} {
    global oy flip W
    set oy 0
    set flip 0

    r ndiff 0.6 -1.91 2.61 -0.65
    r ndiff 2.88 -1.07 3.60 -0.65
    r pdiff 0.6 -3.345 2.61 -2.505
    r pdiff 2.88 -3.345 3.60 -2.505
    foreach x {0.885 1.315 1.745 2.175 3.165} {
        r poly $x -3.475 [expr {$x + 0.15}] -0.52
    }

    # gate contacts: d, wen on the shared bridge, db, d
    r poly 0.61 -2.35 1.035 -2.02
    r poly 1.315 -2.32 1.895 -2.05
    r poly 2.115 -2.35 2.385 -2.02
    r poly 3.165 -2.35 3.59 -2.02
    foreach x {0.66 1.52 2.165 3.37} {
        con pc $x -2.27
    }

    # vss contacts up to the rail
    r psd 3.87 -1.07 4.22 -0.65
    con psc 3.96 -0.945
    foreach x {1.52 3.37} {
        con ndc $x -0.945
    }
    foreach x {1.52 3.37 3.96} {
        r li $x -1.025 [expr {$x + 0.17}] -0.375
        mcon $x -0.545
    }
    lab vss m1 0 -0.62 $W -0.30
    via1 1.26 -0.46
    via1 3.11 -0.46

    # outputs: wblb on the left nand, wbl on the right one
    con ndc 0.66 -1.75
    con ndc 2.38 -1.75
    con pdc 1.09 -3.01
    con pdc 1.95 -3.01
    stack 0.745 -1.665
    stack 2.465 -1.665
    stack 1.175 -2.925
    stack 2.035 -2.925
    r m2 0.615 -1.03 2.37 -0.77
    r m2 0.615 -1.825 0.875 -0.77
    r m2 1.045 -3.085 1.305 -0.77
    r m2 1.905 -1.43 4.27 -1.17
    r m2 2.335 -1.825 2.595 -1.17
    r m2 1.905 -3.085 2.165 -1.17

    # db from the inverter to the gate of the wbl nand
    con ndc 2.94 -0.945
    con pdc 2.94 -3.01
    r li 2.94 -3.09 3.11 -0.695
    r li 2.165 -2.27 3.11 -2.10

    # d to both of its gates, wen brought up beside the vss contact
    mcon 0.66 -2.27
    mcon 3.37 -2.27
    if {$ports} {
        lab d m1 0.60 -2.30 3.60 -2.07
    } else {
        r m1 0.60 -2.30 3.60 -2.07
    }
    r li 1.52 -2.35 1.69 -1.50
    mcon 1.52 -1.75
    if {$ports} {
        lab wen m1 1.44 -1.80 1.77 -1.53
    } else {
        r m1 1.44 -1.80 1.77 -1.53
    }

    # vddp contacts down to the rail with the n-well tap
    foreach x {0.66 1.52 2.38 3.37} {
        con pdc $x -3.01
        r li $x -3.96 [expr {$x + 0.17}] -2.76
        mcon $x -3.865
    }
    r nsd 0.3 -3.96 4.05 -3.615
    r li 0.3 -3.96 4.05 -3.615
    foreach x {0.45 2.8 3.75} {
        r nsc $x -3.865 [expr {$x + 0.17}] -3.695
    }
    lab vddp m1 0 -3.96 $W -3.60
    r nwell 0 -4.14 $W -2.325
    via1 1.75 -3.78
    r m2 1.61 -3.965 1.89 -3.595
    r via2 1.61 -3.92 1.89 -3.64
}

# vddp from the write driver rail to the read path rail
proc vddp_strap {rptop} {
    r m3 1.58 -3.945 1.92 $rptop
}

if {[info exists procedures_only]} {
    return
}

set rows 16
set top [expr {$rows * $H}]

begin column

for {set row 0} {$row < $rows} {incr row} {
    set oy [expr {$row * $H}]
    set flip [expr {$row % 2}]
    bitcell
    lab wwl$row m1 0 1.185 0.3 1.415
    lab rwl$row m1 0 0.445 0.3 0.675
}
set oy 0
set flip 0

bitlines $top
set rptop [readpath $top]
writedriver
vddp_strap $rptop

finish column
