# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sample_hold.tcl
# writes build/layout/sample_hold.gds; units are microns

source [file join [file dirname [info script]] opamp.tcl]

cellname rename (UNNAMED) sample_hold

# thin-oxide device, placed as mos places the thick-oxide ones
proc thin {name kind x y w l} {
    global device
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf 1 guard 0
    set width [expr {$l + 0.58}]
    center $name [expr {$x + $width / 2.0}] $y
    set device($name) [list [expr {$x + $width / 2.0}] $y $w $l 1]
}

# thin-oxide n-tap
proc lvtap {x0 y0 x1 y1} {
    rect nsd $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.04}] [expr {$y0 + 0.04}] [expr {$x1 - 0.04}] [expr {$y1 - 0.04}]
    rect nsc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}

# n-well with a tap ring just inside its edge; only the named side carries
# metal1, so that metal1 can cross the other three
proc well {x0 y0 x1 y1 metal {kind mv}} {
    rect nwell $x0 $y0 $x1 $y1
    set a [expr {$x0 + 0.33}]
    set b [expr {$y0 + 0.33}]
    set c [expr {$x1 - 0.33}]
    set d [expr {$y1 - 0.33}]
    set sides [list \
        left [list $a $b [expr {$a + 0.41}] $d] \
        right [list [expr {$c - 0.41}] $b $c $d] \
        bottom [list $a $b $c [expr {$b + 0.41}]] \
        top [list $a [expr {$d - 0.41}] $c $d]]
    foreach {side box} $sides {
        if {$kind eq "mv"} { tap n {*}$box } else { lvtap {*}$box }
    }
    tapmetal {*}[dict get $sides $metal]
}

# vias from metal1 up to metal3 or metal4
proc stack {x y {top 3}} {
    via1 $x $y
    if {$top >= 3} { via2 $x $y }
    if {$top >= 4} { via3 $x $y }
}

# thick-oxide part of a level shifter, drawn once as cell shifter with its
# origin on the nfet row's centre line; in arrives on metal1 at y 4.3 and
# in_b on metal3 at y 5.3 from the left, out and out_b leave on metal3 at
# y 6 and 7 to the right
proc draw_shifter {} {
    load shifter
    select top cell
    delete

    # pull-downs, latch and output inverters in five columns
    mos N3 nfet 0.46 0 8 0.5 1
    mos N4 nfet 3.96 0 8 0.5 1
    mos N7 nfet 7.46 2 4 0.5 1
    mos N9 nfet 10.96 2 4 0.5 1
    mos N11 nfet 14.46 2 4 0.5 1
    mos P5 pfet 0.21 9.0 1 1 1
    mos P6 pfet 3.71 9.0 1 1 1
    mos P8 pfet 10.96 12.5 8 0.5 1
    mos P10 pfet 14.46 12.5 8 0.5 1

    # vss
    foreach name {N3 N4 N7 N9 N11} { tie $name 0 0.5 }
    horizontal metal2 0.5 0.445 14.765 0.32
    tap p -1.0 -5.8 17.0 -5.39
    tapmetal -1.0 -5.8 17.0 -5.39
    foreach x {0.605 14.605} {
        vertical metal2 $x -5.6 0.5 0.32
        via1 $x -5.6
    }

    # vdd
    well -1.5 6.5 17.5 18.6 top
    tie P8 0 16.0
    tie P10 0 16.0
    foreach x {0.355 3.855} {
        via1 $x 9.0
        vertical metal2 $x 9.0 16.0 0.32
    }
    horizontal metal2 16.0 0.195 14.765 0.32
    vertical metal2 7.0 16.0 18.065 0.32
    via1 7.0 18.065

    # latch_b
    via1 1.395 2.5
    vertical metal2 1.395 2.5 7.0 0.32
    horizontal metal2 7.0 1.235 2.46 0.32
    vertical metal2 1.645 7.0 9.0 0.32
    via1 1.645 9.0
    vertical metal2 2.3 7.0 8.165 0.32
    via1 2.3 8.165
    rect metal1 2.14 8.04 11.77 8.29
    gate 1 N7
    vertical metal1 8.0 4.2 8.29 0.3
    gate 1 N9
    gate -1 P8
    vertical metal1 11.5 4.2 8.3 0.3

    # latch
    via1 4.895 2.5
    via1 8.395 2.5
    horizontal metal2 2.5 4.735 8.555 0.32
    via1 5.145 9.0
    vertical metal2 5.145 2.5 9.0 0.32
    stack 0.9 8.165
    via2 5.145 8.165
    horizontal metal3 8.165 0.7 14.8 0.4
    gate 1 N11
    gate -1 P10
    vertical metal1 15.0 4.2 8.3 0.3
    rect metal1 14.44 8.005 15.23 8.325
    stack 14.6 8.165

    # in and in_b
    rect metal1 -4.0 4.16 1.23 4.41
    rect metal1 3.74 4.16 4.73 5.46
    stack 3.9 5.3
    horizontal metal3 5.3 -4.0 4.1 0.4

    # out and out_b
    foreach x {11.895 15.395} {
        via1 $x 2.5
        via1 $x 9.0
        vertical metal2 $x 2.5 9.0 0.32
    }
    via2 11.895 6.0
    horizontal metal3 6.0 11.695 19.0 0.4
    via2 15.395 7.0
    horizontal metal3 7.0 15.195 19.0 0.4
}

units microns
draw_shifter
draw_opamp
load sample_hold
units microns

# floor plan: F1 and F2 side by side at the bottom, the hold capacitor above
# F1, the hold pfet in the channel between the capacitor and F2's input, SW2
# and the guard capacitor above F2, the level shifters in the upper left
# corner; vdd runs along the bottom and up both sides, vss is the ring
set width 318.0
set height 256.0
set f1_x 46.0
set f2_x 190.0
set amp_y 9.0
set hold_x 110.92
set hold_y 200.85
set guard_cap_x 272.0
set guard_cap_y 205.0
set bar 153.85
set guard_y 131.0
set middle_y 147.0
set f1_out_y 137.5

place opamp $f1_x $amp_y
place opamp $f2_x $amp_y

# hold capacitor
# the generator joins each column of units only, so the bottom plates are
# joined on metal3 across the gaps and the top plates by a bar below the array
set unit_array [generate sky130_fd_pr__cap_mim_m3_1 w 28.7 l 28.7 nx 4 ny 3]
place $unit_array $hold_x $hold_y
foreach x {79.76 111.52 143.28} {
    rect metal3 [expr {$x - 1.2}] 156.0 $x 245.7
}
foreach y {186.3 216.6} {
    rect metal3 48.0 [expr {$y - 1.2}] 173.84 $y
}
foreach x {62.55 94.31 126.07 157.83} {
    vertical metal4 $x [expr {$bar - 0.5}] 155.6 0.52
}
horizontal metal4 $bar 62.29 182.0 1

# hold pfet in its own well on guard; the well runs down the channel under
# the hold wire to F2's input
mos MH pfet 180.46 147.0 2 0.5 1
well 176.0 92.0 186.0 152.0 right

# hold wire
set drain [stripe MH 1]
via1 $drain 147.0
vertical metal2 $drain 97.34 $bar 0.5
horizontal metal2 [expr {$amp_y + 88.59}] [expr {$drain - 0.25}] $f2_x 0.5
via2 $drain $bar
via3 $drain $bar

# the hold node is named in the top cell, so that benches reach it under a
# layout fault too
rect metal2 [expr {$drain - 0.25}] 120.0 [expr {$drain + 0.25}] 120.5
label hold c metal2

# guard around the hold wire: metal2 on both sides, the well below, metal3
# above, and a metal4 ring around the capacitor
vertical metal2 178.3 95.85 152.0 0.5
vertical metal2 185.465 99.35 152.0 0.5
horizontal metal2 96.1 178.05 189.5 0.5
horizontal metal2 99.1 185.215 189.5 0.5
foreach y {100.0 110.0 120.0 130.0 140.0 150.0} {
    via1 185.465 $y
}
rect metal3 177.8 95.6 186.0 152.5
rect metal3 186.0 95.6 189.5 99.6
foreach {x y} {178.3 97.0  178.3 151.5  185.465 151.5  188.5 96.1  188.5 99.1} {
    via2 $x $y
}
rect metal4 46.5 150.5 187.5 151.5
rect metal4 46.5 246.8 187.5 247.8
rect metal4 46.5 150.5 47.5 247.8
rect metal4 186.5 150.5 187.5 247.8
foreach x {178.6 185.2} {
    via3 $x 151.0
}

# middle and track_b leave the channel on metal1, under the guard
via1 [stripe MH 0] $middle_y
horizontal metal2 $middle_y 179.14 [expr {[stripe MH 0] + 0.16}] 0.32
via1 179.3 $middle_y
horizontal metal1 $middle_y 168.0 179.46 0.32
gate -1 MH
rect metal1 168.0 145.55 [stripe MH 1] 145.8

# SW1's outer transmission gate and guard ties, above F1's output
mos M2 pfet 132.0 140.0 8 0.5 1
mos M4 pfet 136.0 140.0 1 0.5 1
mos M1 nfet 150.0 139.0 4 0.5 1
mos M3 nfet 154.0 140.0 1 0.5 1
well 128.0 132.0 140.5 148.5 top

# f1_out
tie M2 0 $f1_out_y
tie M1 1 $f1_out_y
horizontal metal2 $f1_out_y [expr {[stripe M2 0] - 0.16}] [expr {[stripe M1 1] + 0.16}] 0.32
vertical metal2 [expr {$f1_x + 99.5}] [expr {$amp_y + 119.36}] [expr {$f1_out_y + 0.16}] 1.0
via2 [stripe M2 0] $f1_out_y
horizontal metal3 $f1_out_y 0.0 [expr {[stripe M2 0] + 0.2}] 0.5

# middle
foreach name {M4 M3} {
    set x [stripe $name 0]
    rect metal1 [expr {$x - 0.9}] 139.55 $x 140.45
    via1 [expr {$x - 0.75}] 140.0
    vertical metal2 [expr {$x - 0.75}] 139.84 [expr {$middle_y + 0.16}] 0.32
}
tie M2 1 143.5
vertical metal2 [stripe M2 1] 143.34 [expr {$middle_y + 0.16}] 0.32
tie M1 0 140.5
vertical metal2 [stripe M1 0] 140.34 [expr {$middle_y + 0.16}] 0.32
horizontal metal2 $middle_y [expr {[stripe M2 1] - 0.16}] 168.16 0.32
via1 168.0 $middle_y

# guard ties, down to the guard bus that runs from F2's output
foreach name {M4 M3} {
    set x [stripe $name 1]
    rect metal1 $x 139.55 [expr {$x + 0.9}] 140.45
    stack [expr {$x + 0.75}] 140.0
    vertical metal3 [expr {$x + 0.75}] $guard_y 140.2 0.4
}
horizontal metal3 $guard_y [expr {[stripe M4 1] + 0.55}] [expr {$f2_x + 100.0}] 1.0

# gates: track on M1 and M4 below, track_b on M2, M3 and the hold pfet above
gate -1 M1
gate -1 M4
rect metal1 [expr {[stripe M4 0] + 0.02}] 134.3 [expr {[stripe M4 1] - 0.02}] [edge M4 -1 0.2]
rect metal1 [expr {[stripe M1 0] + 0.02}] 134.3 [expr {[stripe M1 1] - 0.02}] [edge M1 -1 0.2]
horizontal metal1 134.5 124.0 [expr {[stripe M1 1] - 0.02}] 0.4
gate 1 M2
gate 1 M3
rect metal1 [expr {[stripe M2 0] + 0.02}] [edge M2 1 0.2] [expr {[stripe M2 1] - 0.02}] 145.8
rect metal1 [expr {[stripe M3 0] + 0.02}] [edge M3 1 0.2] [expr {[stripe M3 1] - 0.02}] 145.8
horizontal metal1 145.675 124.0 168.2 0.25

# SW2 straight above F2's output, guard on the outer and middle stripes and
# sum on the two inner ones, four metal2 straps each
mos S2N nfet 280.0 145.0 25 0.5 4
mos S2P pfet 292.0 145.0 25 0.5 4
well 288.5 129.5 300.0 160.5 top
tap p 276.0 132.5 276.41 157.5
tapmetal 276.0 132.5 276.41 157.5
rect metal1 276.06 131.25 276.35 132.6
horizontal metal1 131.4 276.06 317.0 0.3
set switch_left [expr {[stripe S2N 0] - 0.3}]
set switch_right [expr {[stripe S2P 4] + 0.3}]
foreach y {135.0 137.0 139.0 141.0} {
    tie S2N {0 2 4} $y
    tie S2P {0 2 4} $y
    horizontal metal2 $y $switch_left $switch_right 0.6
}
foreach y {149.0 151.0 153.0 155.0} {
    tie S2N {1 3} $y
    tie S2P {1 3} $y
    horizontal metal2 $y $switch_left 296.5 0.6
}
rect metal2 296.0 148.7 $width 155.3
rect metal2 [expr {$f2_x + 99.0}] [expr {$amp_y + 119.36}] [expr {$f2_x + 100.0}] 141.3
foreach x {284.0 286.0} {
    via2 $x 135.0
    vertical metal3 $x $guard_y 135.2 0.4
}
horizontal metal2 137.0 $switch_right $width 0.6

# guard capacitor, top plates on guard down to SW2, bottom plates on the ring
set guard_bar [expr {$guard_cap_y - 31.8}]
set guard_array [generate sky130_fd_pr__cap_mim_m3_1 w 28.7 l 28.7 nx 2 ny 2]
place $guard_array $guard_cap_x $guard_cap_y
foreach x {-16.61 15.15} {
    vertical metal4 [expr {$guard_cap_x + $x}] [expr {$guard_bar - 0.5}] [expr {$guard_cap_y - 30.1}] 0.52
}
horizontal metal4 $guard_bar [expr {$guard_cap_x - 16.87}] [expr {$guard_cap_x + 15.41}] 1.0
vertical metal4 [expr {$guard_cap_x + 15.15}] 140.5 [expr {$guard_bar + 0.5}] 1.0
via3 [expr {$guard_cap_x + 15.15}] 141.0
via2 [expr {$guard_cap_x + 15.15}] 141.0
rect metal3 [expr {$guard_cap_x - 0.6}] [expr {$guard_cap_y - 30.3}] [expr {$guard_cap_x + 0.6}] [expr {$guard_cap_y + 30.3}]
rect metal3 [expr {$guard_cap_x - 31.16}] [expr {$guard_cap_y - 0.6}] [expr {$guard_cap_x + 31.16}] [expr {$guard_cap_y + 0.6}]
rect metal3 [expr {$guard_cap_x + 31.16}] [expr {$guard_cap_y - 1.0}] 317.0 [expr {$guard_cap_y + 1.0}]
via2 317.0 $guard_cap_y
via1 317.0 $guard_cap_y

# level shifters; their thin-oxide input inverters sit in a strip of their
# own on vdd_logic along the left edge
set shifter_x 22.0
foreach {name y} {track 166.0 preset 192.0 drive 218.0} {
    place shifter $shifter_x $y
    thin TP$name pfet 6.46 [expr {$y + 6.0}] 2 0.5
    thin TN$name nfet 11.96 [expr {$y + 1.5}] 1 0.5

    # in
    horizontal metal2 [expr {$y + 4.3}] 0.0 6.16 0.32
    via1 6.0 [expr {$y + 4.3}]
    rect metal1 5.84 [expr {$y + 4.16}] [expr {$shifter_x - 3.9}] [expr {$y + 4.41}]
    rect metal1 6.77 [expr {$y + 4.16}] 7.23 [expr {$y + 4.765}]
    rect metal1 12.27 [expr {$y + 2.16}] 12.73 [expr {$y + 4.41}]

    # in_b
    via1 [stripe TP$name 1] [expr {$y + 6.5}]
    via1 [stripe TN$name 0] [expr {$y + 1.5}]
    horizontal metal2 [expr {$y + 6.5}] [expr {[stripe TP$name 1] - 0.16}] [expr {[stripe TN$name 0] + 0.16}] 0.32
    vertical metal2 [stripe TN$name 0] [expr {$y + 1.5}] [expr {$y + 6.5}] 0.32
    via2 [stripe TN$name 0] [expr {$y + 5.3}]
    horizontal metal3 [expr {$y + 5.3}] [expr {[stripe TN$name 0] - 0.2}] [expr {$shifter_x - 3.9}] 0.4

    # vdd_logic, vss, and vdd from the trunk
    via1 [stripe TP$name 0] [expr {$y + 6.0}]
    horizontal metal2 [expr {$y + 6.0}] 4.035 [expr {[stripe TP$name 0] + 0.16}] 0.32
    via1 4.035 [expr {$y + 6.0}]
    via1 [stripe TN$name 1] [expr {$y + 1.5}]
    vertical metal2 [stripe TN$name 1] [expr {$y - 5.6}] [expr {$y + 1.5}] 0.32
    via1 [stripe TN$name 1] [expr {$y - 5.6}]
    rect metal1 12.0 [expr {$y - 5.74}] [expr {$shifter_x - 0.5}] [expr {$y - 5.45}]
    via1 12.3 [expr {$y - 5.6}]
    horizontal metal2 [expr {$y - 5.6}] 1.0 12.46 0.32
    via1 1.2 [expr {$y - 5.6}]
    stack 15.5 [expr {$y + 16.0}] 4
    horizontal metal2 [expr {$y + 16.0}] 15.3 [expr {$shifter_x + 0.355}] 0.32
}
well 3.5 158.0 9.5 238.0 left lv
vertical metal2 4.035 237.5 $height 0.32
via1 4.035 237.5

# shifter outputs, down or up the side of the column on metal2
set out_start [expr {$shifter_x + 19.0}]
foreach {name y x_out x_out_b} {track 166.0 40.5 42.0 preset 192.0 43.5 45.0 drive 218.0 40.5 42.0} {
    horizontal metal3 [expr {$y + 6.0}] $out_start [expr {$x_out + 0.2}] 0.4
    horizontal metal3 [expr {$y + 7.0}] $out_start [expr {$x_out_b + 0.2}] 0.4
    via2 $x_out [expr {$y + 6.0}]
    via2 $x_out_b [expr {$y + 7.0}]
    set end($name) [list $x_out [expr {$y + 6.0}] $x_out_b [expr {$y + 7.0}]]
}

# track and track_b along the band above F1 to SW1's gate lines
lassign $end(track) x0 y0 x1 y1
vertical metal2 $x0 134.5 $y0 0.32
vertical metal2 $x1 145.675 $y1 0.32
via2 $x0 134.5
via2 $x1 145.675
horizontal metal3 134.5 $x0 124.2 0.4
horizontal metal3 145.675 $x1 124.2 0.4
stack 124.0 134.5
stack 124.0 145.675

# drive and drive_b over the top, clear of the hold, to SW2's gates
set drive_y 249.5
set drive_b_y 250.5
set drive_x 278.0
set drive_b_x 305.0
set top_band [edge S2N 1 0.325]
lassign $end(drive) x0 y0 x1 y1
vertical metal2 $x0 $y0 $drive_y 0.32
vertical metal2 $x1 $y1 $drive_b_y 0.32
via2 $x0 $drive_y
via2 $x1 $drive_b_y
horizontal metal3 $drive_y $x0 [expr {$drive_x + 0.2}] 0.4
horizontal metal3 $drive_b_y $x1 [expr {$drive_b_x + 0.2}] 0.4
via2 $drive_x $drive_y
via2 $drive_b_x $drive_b_y
vertical metal2 $drive_x $top_band $drive_y 0.32
vertical metal2 $drive_b_x $top_band $drive_b_y 0.32
via1 $drive_x $top_band
via1 $drive_b_x $top_band
gate 1 S2N
gate 1 S2P
horizontal metal1 $top_band [expr {$drive_x - 0.16}] [expr {[stripe S2N 0] + 0.1}] 0.25
horizontal metal1 $top_band [expr {[stripe S2P 4] - 0.1}] [expr {$drive_b_x + 0.16}] 0.25

# preset mux beside F1's input; each column shares one gate net, the nfet
# of one transmission gate under the pfet of the other
mos NV nfet 25.46 92.0 4 0.5 1
mos NS nfet 31.46 92.0 4 0.5 1
mos PS pfet 25.46 106.0 8 0.5 1
mos PV pfet 31.46 106.0 8 0.5 1
well 23.0 99.5 35.5 112.5 top
tap p 23.0 87.3 35.5 87.71
tapmetal 23.0 87.3 35.5 87.71
horizontal metal1 87.5 1.0 23.2 0.29
gate 1 NV
gate -1 PS
vertical metal1 26.0 [edge NV 1 0.2] [edge PS -1 0.2] 0.3
gate 1 NS
gate -1 PV
vertical metal1 32.0 [edge NS 1 0.2] [edge PV -1 0.2] 0.3

# f1_in on the inner stripes
tie NV 1 93.5
tie NS 1 93.5
tie PS 1 103.0
tie PV 1 103.0
horizontal metal2 93.5 [expr {[stripe NV 1] - 0.16}] 34.66 0.32
horizontal metal2 103.0 [expr {[stripe PS 1] - 0.16}] 34.66 0.32
vertical metal2 34.5 93.5 103.0 0.32
horizontal metal2 [expr {$amp_y + 88.59}] 34.34 $f1_x 0.5

# sum on metal3, vcm on metal2
stack [stripe NS 0] 91.0
stack [stripe PS 0] 108.5
vertical metal3 22.0 6.5 108.7 0.4
horizontal metal3 91.0 21.8 [expr {[stripe NS 0] + 0.2}] 0.4
horizontal metal3 108.5 21.8 [expr {[stripe PS 0] + 0.2}] 0.4
tie NV 0 92.5
tie PV 0 109.5
horizontal metal2 92.5 23.34 [expr {[stripe NV 0] + 0.16}] 0.32
vertical metal2 23.5 92.5 114.0 0.32
horizontal metal2 109.5 23.34 [expr {[stripe PV 0] + 0.16}] 0.32
via2 23.5 114.0

# preset_hv and preset_hv_b
lassign $end(preset) x0 y0 x1 y1
vertical metal2 $x0 99.5 $y0 0.32
vertical metal2 $x1 100.5 $y1 0.32
via2 $x0 99.5
via2 $x1 100.5
horizontal metal3 99.5 25.8 $x0 0.4
horizontal metal3 100.5 31.8 $x1 0.4
stack 26.0 99.5
stack 32.0 100.5

# vcm from the port to the mux and the hold capacitor's bottom plates
horizontal metal3 114.0 0.0 23.7 1.0
vertical metal2 20.0 114.0 155.0 1.0
via2 20.0 114.0
via2 20.0 155.0
horizontal metal3 155.0 19.5 50.0 1.0
rect metal3 48.0 154.5 50.0 156.5

# sum from SW2 down the right side, along the bottom and up to the mux
via2 313.0 151.0
vertical metal3 313.0 6.0 151.2 1.0
horizontal metal3 6.5 21.5 313.5 1.0

# vdd
horizontal metal2 4.0 0.0 311.0 1.0
vertical metal4 15.5 3.5 234.5 1.0
stack 15.5 4.0 4
vertical metal4 310.5 3.5 160.5 1.0
stack 310.5 4.0 4
via3 310.5 160.0
horizontal metal3 160.0 299.4 310.75 0.5
stack 299.4 160.0
stack 15.5 112.2 4
horizontal metal1 112.2 15.34 24.0 0.32
horizontal metal4 148.0 15.0 129.25 1.0
stack 129.0 148.0 4

# F1's supply, bias and feedback pins
horizontal metal2 [expr {$amp_y + 6.65}] 43.84 $f1_x 1.0
vertical metal2 44.0 4.0 [expr {$amp_y + 7.15}] 0.32
rect metal2 1.0 [expr {$amp_y + 30.45}] $f1_x [expr {$amp_y + 34.45}]
via1 1.2 [expr {$amp_y + 32.45}]
horizontal metal2 [expr {$amp_y + 36.25}] 0.0 $f1_x 0.5
vertical metal2 [expr {$f1_x + 3.84}] [expr {$amp_y + 119.36}] 129.7 1.0
via2 [expr {$f1_x + 3.84}] 129.5
horizontal metal3 129.5 0.0 [expr {$f1_x + 4.04}] 0.5

# F2's supply, bias and feedback pins
rect metal2 [expr {$f2_x - 4.0}] [expr {$amp_y + 6.15}] $f2_x [expr {$amp_y + 7.15}]
vertical metal2 [expr {$f2_x - 3.5}] 4.0 [expr {$amp_y + 7.15}] 1.0
rect metal2 [expr {$f2_x - 9.0}] [expr {$amp_y + 30.45}] $f2_x [expr {$amp_y + 34.45}]
via1 [expr {$f2_x - 8.5}] [expr {$amp_y + 32.45}]
vertical metal1 [expr {$f2_x - 8.5}] 0.0 [expr {$amp_y + 32.45}] 1.0
horizontal metal2 [expr {$amp_y + 36.25}] [expr {$f2_x - 6.2}] $f2_x 0.5
stack [expr {$f2_x - 6.0}] [expr {$amp_y + 36.25}] 4
vertical metal4 [expr {$f2_x - 6.0}] 0.0 [expr {$amp_y + 36.5}] 1.0
vertical metal2 [expr {$f2_x + 3.84}] [expr {$amp_y + 119.36}] $height 1.0

ring 0 0 $width $height

# ports in the order of the schematic
pin sum 1 metal2 [expr {$width - 1}] 148.7 $width 155.3
pin vcm 2 metal3 0 113.5 1 114.5
pin track 3 metal2 0 170.14 1 170.46
pin drive 4 metal2 0 222.14 1 222.46
pin preset 5 metal2 0 196.14 1 196.46
pin ib_f1 6 metal2 0 [expr {$amp_y + 36.0}] 1 [expr {$amp_y + 36.5}]
pin ib_f2 7 metal4 [expr {$f2_x - 6.5}] 0 [expr {$f2_x - 5.5}] 1
pin vdd_logic 8 metal2 3.875 [expr {$height - 1}] 4.195 $height
pin vdd 9 metal2 0 3.5 1 4.5
pin vss 10 metal1 0 0 2 2
pin f1_out 11 metal3 0 [expr {$f1_out_y - 0.25}] 1 [expr {$f1_out_y + 0.25}]
pin f1_fb 12 metal3 0 129.25 1 129.75
pin guard 13 metal2 [expr {$width - 1}] 136.7 $width 137.3
pin f2_fb 14 metal2 [expr {$f2_x + 3.34}] [expr {$height - 1}] [expr {$f2_x + 4.34}] $height

select top cell
file mkdir build/layout
gds write build/layout/sample_hold.gds
lef write build/layout/sample_hold.lef -hide
quit -noprompt
