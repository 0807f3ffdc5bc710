# the op-amp, drawn once as cell opamp, and the drawing procs that the block
# scripts share; a block script sources this file and places the cell
# units are microns

proc rect {layer x0 y0 x1 y1} {
    set corners [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    box {*}[lmap v $corners {format %.3fum $v}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vertical {layer x y0 y1 {width 0.6}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc horizontal {layer y x0 x1 {width 0.5}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc via1 {x y} {
    foreach {layer half} {metal1 0.16 metal2 0.16 via1 0.13} {square $layer $x $y $half}
}

proc via2 {x y} {
    foreach {layer half} {metal2 0.2 metal3 0.2 via2 0.14} {square $layer $x $y $half}
}

proc via3 {x y} {
    foreach {layer half} {metal3 0.25 metal4 0.25 via3 0.16} {square $layer $x $y $half}
}

# tap strip, p or n
proc tap {kind x0 y0 x1 y1} {
    rect mv${kind}subdiff $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.04}] [expr {$y0 + 0.04}] [expr {$x1 - 0.04}] [expr {$y1 - 0.04}]
    rect mv${kind}subdiffcont [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}

# metal1 over a tap strip
proc tapmetal {x0 y0 x1 y1} {
    rect viali [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect metal1 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
}

proc center {name x y} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [format %.3fum [expr {$x - ($x1 - $x0) / 2.0}]] [format %.3fum [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

# device placed by its left edge, returns the right edge
# the generator spaces fingers at l + 0.29 um and draws a device without guard ring symmetric about its center.
proc mos {name kind x y w l nf} {
    global device
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 $name w $w l $l nf $nf guard 0
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    center $name [expr {$x + $width / 2.0}] $y
    set device($name) [list [expr {$x + $width / 2.0}] $y $w $l $nf]
    return [expr {$x + $width}]
}

# stripe k from the left
proc stripe {name k} {
    lassign $::device($name) x y w l nf
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

proc alternate {from to} {
    for {set k $from} {$k <= $to} {incr k 2} {lappend stripes $k}
    return $stripes
}

# offset beyond the diffusion, side 1 top or -1 bottom
proc edge {name side offset} {
    lassign $::device($name) x y w
    expr {$y + $side * ($w / 2.0 + $offset)}
}

# gate strap across devices
# the band 0.2 to 0.45 um off the diffusion covers the gate contacts of both the nfet (0.16 to 0.39)
# and the pfet (0.205 to 0.435).
proc gate {side first {last ""}} {
    if {$last eq ""} {set last $first}
    rect metal1 [expr {[stripe $first 0] + 0.02}] [edge $first $side 0.2] \
        [expr {[stripe $last [lindex $::device($last) 4]] - 0.02}] [edge $first $side 0.45]
}

proc tie {name stripes y} {
    foreach k $stripes {via1 [stripe $name $k] $y}
}

# diode drains to the gate strap
proc bridge {name stripes side} {
    foreach k $stripes {
        set x [stripe $name $k]
        rect metal1 [expr {$x - 0.3}] [edge $name $side -0.1] [expr {$x + 0.3}] [edge $name $side 0.45]
    }
}

# dummy with all terminals joined
proc shorted {name side} {
    set nf [lindex $::device($name) 4]
    rect metal1 [expr {[stripe $name 0] - 0.115}] [edge $name $side -0.3] \
        [expr {[stripe $name $nf] + 0.115}] [edge $name $side 0.45]
}

proc pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# one generated device, kept as a cell definition to place again
proc generate {generator args} {
    set before [cellname list allcells]
    box 0 0 0 0
    magic::gencell sky130::$generator scratch {*}$args
    set made {}
    foreach child [cellname list allcells] {
        if {[lsearch $before $child] < 0} { set made $child }
    }
    select cell scratch
    delete
    if {$made eq {}} { error "no new cell from $generator" }
    return $made
}

# instance with its origin at x y
proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# substrate tap ring on vss, 2 um wide, contacts and mcon side by side
proc tap_strip {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        rect psc [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y0 + 0.8}]
        rect mcon [expr {$x0 + 0.3}] [expr {$y1 - 0.8}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    } else {
        rect psc [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x0 + 0.8}] [expr {$y1 - 0.3}]
        rect mcon [expr {$x1 - 0.8}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    }
}

proc ring {x0 y0 x1 y1} {
    tap_strip $x0 $y0 $x1 [expr {$y0 + 2}]
    tap_strip $x0 [expr {$y1 - 2}] $x1 $y1
    tap_strip $x0 [expr {$y0 + 2}] [expr {$x0 + 2}] [expr {$y1 - 2}]
    tap_strip [expr {$x1 - 2}] [expr {$y0 + 2}] $x1 [expr {$y1 - 2}]
}


proc draw_opamp {} {
    global device
    set units [lindex [units] 0]
    units microns
    load opamp
    select top cell
    delete

    # vertical tracks
    set vdd 1.8
    set tail 2.64
    set inn 3.84
    set pbias 8.68
    set out1 86.82
    set n1 88.02
    set out 99.5

    # substrate ring and strips
    tap p 0 0 118 0.41
    tap p 0 118.95 118 119.36
    tap p 0 0 0.41 119.36
    tap p 117.59 0 118 119.36
    tapmetal 0 0 118 0.41
    tapmetal 0 0 0.41 119.36
    tapmetal 117.59 0 118 119.36
    tap p 0 28.9 118 29.31
    tap p 0 51.85 118 52.26
    tap p 0 59.45 118 59.86

    # vdd well
    rect nwell 1.2 1.2 101 28.44
    tap n 1.53 1.53 100.67 1.94
    tap n 1.53 27.7 100.67 28.11
    tapmetal 1.53 1.53 100.67 1.94

    # bias diode, tail and output source, all in 5 um fingers so that the ratios to MB3 hold
    mos M7d pfet 3.5 5.4 5 4 22
    mos M7c pfet 3.5 11.8 5 4 22
    mos M7b pfet 3.5 18.1 5 4 22
    set x [mos MB3 pfet 3.5 24.5 5 4 1]
    set x [mos M5 pfet [expr {$x + 1.2}] 24.5 5 4 16]
    mos M7a pfet [expr {$x + 0.8}] 24.5 5 4 4

    # pbias straps filling the channels between facing rows
    rect metal1 [stripe M7d 0] 8.1 98.85 9.1
    rect metal1 [stripe M7b 0] 20.8 98.85 21.8
    vertical metal1 98.65 8.1 21.8 0.4
    bridge MB3 1 -1
    vertical metal1 $pbias 21.3 35.61 0.3

    foreach {name y} {M7d 5.4 M7c 11.8 M7b 18.1} {
        tie $name [alternate 0 22] [expr {$y + 1.25}]
        horizontal metal2 [expr {$y + 1.25}] [expr {$vdd - 0.3}] [expr {[stripe $name 22] + 0.16}] 1
        via1 $vdd [expr {$y + 1.25}]
        tie $name [alternate 1 21] [expr {$y - 1.25}]
        horizontal metal2 [expr {$y - 1.25}] [expr {[stripe $name 1] - 0.16}] [expr {$out + 0.3}] 1
        via1 $out [expr {$y - 1.25}]
    }
    tie MB3 0 25.75
    tie M5 [alternate 0 16] 25.75
    tie M7a {0 2 4} 25.75
    horizontal metal2 25.75 [expr {$vdd - 0.3}] [expr {[stripe M7a 4] + 0.16}] 1
    via1 $vdd 25.75
    tie M5 [alternate 1 15] 23.25
    horizontal metal2 23.25 [expr {$tail - 0.3}] [expr {[stripe M5 15] + 0.16}] 1
    via1 $tail 23.25
    tie M7a {1 3} 23.25
    horizontal metal2 23.25 [expr {[stripe M7a 1] - 0.16}] [expr {$out + 0.3}] 1
    via1 $out 23.25
    vertical metal1 $vdd 1.6 25.91
    horizontal metal2 6.65 0 $vdd 1

    # bias current mirror
    mos MB2 nfet 3.5 34.45 3 2 1
    mos MB1 nfet 9.3 34.45 3 2 4
    gate 1 MB2 MB1
    bridge MB1 {1 3} 1
    tie MB2 0 33.95
    tie MB1 {0 2 4} 33.95
    tie MB2 1 35.45
    horizontal metal2 35.45 [expr {[stripe MB2 1] - 0.16}] [expr {$pbias + 0.16}]
    via1 $pbias 35.45

    # mirror load, dummies at the ends
    set x 19.55
    foreach {name nf} {DM1 1 M3a 2 M4a 2 M4b 2 M3b 2 DM2 1} {
        set x [expr {[mos $name nfet $x 39.95 20 4 $nf] + 0.8}]
    }
    gate 1 M3a M3b
    bridge M3a 1 1
    bridge M3b 1 1
    foreach name {DM1 DM2} {
        shorted $name -1
        tie $name {0 1} 33.95
    }
    foreach name {M3a M4a M4b M3b} {tie $name {0 2} 33.95}
    tie M4a 1 39.95
    tie M4b 1 39.95
    horizontal metal2 39.95 [expr {[stripe M4a 1] - 0.16}] [expr {$out1 + 0.3}]
    via1 $out1 39.95

    set x [stripe M3b 1]
    vertical metal1 $x 50.25 51.61 0.4
    via1 $x 51.45
    horizontal metal2 51.45 [expr {$x - 0.16}] [expr {$n1 + 0.3}]
    via1 $n1 51.45

    # second stage
    mos M6 nfet 69.69 39.95 20 1 9
    gate 1 M6
    rect metal1 [stripe M6 8] 50.15 [expr {$out1 + 0.3}] 50.4
    tie M6 [alternate 1 9] 45.95
    horizontal metal2 45.95 [expr {[stripe M6 1] - 0.16}] [expr {$out + 0.25}]
    via1 $out 45.95

    # vss, the second stage on its own strap so that its current stays out of the mirror sources
    horizontal metal2 33.95 0 69.1 1
    horizontal metal2 30.95 0 [expr {[stripe M6 8] + 0.16}] 1
    tie M6 [alternate 0 8] 30.95
    rect metal2 0 30.45 1 34.45
    via1 0.205 32.45
    foreach x {19.15 68.94} {
        via1 $x 33.95
        vertical metal1 $x 28.9 33.95 0.4
        tapmetal [expr {$x - 0.3}] 28.9 [expr {$x + 0.3}] 29.31
    }

    # nulling resistor
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 RZ l 35 guard 0
    select cell RZ
    rotate 90
    center RZ 66 55.85
    horizontal metal1 55.85 85.4 [expr {$out1 - 0.2}] 0.8
    via1 47.5 55.85
    horizontal metal2 55.85 47.34 91.6

    # input pair well on tail
    rect nwell 1.2 60.45 89.46 118.33
    tap n 1.53 60.78 89.13 61.19
    tap n 1.53 117.59 89.13 118
    tap n 1.53 60.78 1.94 118
    tap n 88.72 60.78 89.13 118
    tap n 1.53 89.185 89.13 89.595
    tapmetal 1.53 60.78 1.94 118
    tapmetal 1.53 60.78 [expr {$tail + 0.3}] 61.19

    # input pair, cross-coupled, gates contacted towards the other row
    set line(inn) 90.19
    set line(inp) 88.59
    foreach {side y names nets} {-1 104.09 {DPU1 M1a M2a DPU2} {inn inp} 1 74.69 {DPL1 M2b M1b DPL2} {inp inn}} {
        set x 4.94
        foreach name $names nf {1 8 8 1} {
            set x [expr {[mos $name pfet $x $y 25 4 $nf] + 0.8}]
        }
        shorted [lindex $names 0] [expr {-$side}]
        shorted [lindex $names 3] [expr {-$side}]
        foreach name $names {tie $name [alternate 0 [lindex $device($name) 4]] $y}
        horizontal metal2 $y [expr {$tail - 0.3}] [expr {[stripe [lindex $names 3] 1] + 0.16}] 1
        via1 $tail $y

        foreach name [lrange $names 1 2] net $nets {
            gate $side $name
            set x [expr {[lindex $device($name) 0] + 5 * $side}]
            vertical metal1 $x [edge $name $side 0.3] [expr {$line($net) + 0.16 * $side}] 0.4
            via1 $x $line($net)

            if {$net eq "inn"} {
                lassign [list [expr {$y + 7}] $n1] drain track
            } else {
                lassign [list [expr {$y - 7}] $out1] drain track
            }
            tie $name [alternate 1 7] $drain
            horizontal metal2 $drain [expr {[stripe $name 1] - 0.16}] [expr {$track + 0.3}] 1
            via1 $track $drain
        }
    }
    vertical metal1 $tail 23.09 104.25
    vertical metal1 $out1 39.79 97.25
    vertical metal1 $n1 51.29 111.25

    # gate lines between the rows
    horizontal metal2 $line(inn) [expr {$inn - 0.3}] 68.195
    horizontal metal2 $line(inp) 0 58.195
    via1 $inn $line(inn)
    vertical metal1 $inn 90.03 119.36

    # miller capacitor, four units on one bottom plate
    foreach name {CC1 CC2 CC3 CC4} y {35.95 59.45 82.95 106.45} {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22 l 22
        center $name 104.93 $y
    }
    rect metal3 93 24.75 116.86 117.65
    foreach y {35.95 59.45 82.95} {
        rect metal4 99.93 [expr {$y + 10}] 109.93 [expr {$y + 13.5}]
    }

    # top plates to nz, kept 1.34 um from the capacitor edge
    rect metal4 91 56.15 94 56.75
    rect metal3 91 55.55 91.6 56.75
    via3 91.3 56.45
    via2 91.3 55.85

    # output, under the capacitor, with the bottom plate taken down between two units
    vertical metal1 $out 3.99 119.36
    via2 $out 47.7
    via1 $out 47.1
    vertical metal2 $out 46.94 47.9 0.4

    # pins, labelled in the block
    via1 $inn 118.95
    via1 $out 118.95
    set x [lindex $device(MB2) 0]
    via1 $x [edge MB2 1 0.325]
    horizontal metal2 36.25 0 [expr {$x + 0.16}]
    rect metal2 0 88.34 1 88.84
    rect metal2 [expr {$inn - 0.5}] 118.56 [expr {$inn + 0.5}] 119.36
    rect metal2 [expr {$out - 0.5}] 118.56 [expr {$out + 0.5}] 119.36
    rect metal2 0 36 1 36.5
    rect metal2 0 6.15 1 7.15
    rect metal2 0 30.45 1 34.45

    select clear
    units $units
}

