# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias_gen.tcl
# writes build/layout/bias_gen.gds; units are microns

source [file join [file dirname [info script]] opamp.tcl]

cellname rename (UNNAMED) bias_gen
load bias_gen
units microns

# resistor unit lying along x, centred at x y
proc resistor {name x y} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name l 55 guard 0
    select cell $name
    rotate 90
    center $name $x $y
}

# floor plan: the core resistors along the bottom, the nfet row above them
# with the start-up nfets to its right, and one n-well on top holding the
# start-up stack and the pfet mirror row
set width 85.6
set height 72.0
set res_x 35.5
set res_head 28.5
set r2_y 8.0
set r1_y 15.0
set nfet_y 34.0
set vss_track 26.0
set st_track 30.0
set ns_track 32.0
set pb_track 40.0
set well_left 4.0
set well_right [expr {$width - 4.0}]
set well_bottom 48.0
set well_top 67.6
set stack_y 51.0
set pfet_y 60.0
set vdd_track 57.0
set drain_y 63.0
set ns_x 6.0

# core resistors side by side, R1 from ns to nr above R2 from nr to vss
resistor R1 $res_x $r1_y
resistor R2 $res_x $r2_y

# pfet mirror row in 10 um fingers, MP2 and MP1 at the centre, a dummy at each end
set x 7.0
foreach {name nf} {DP1 1 MO1 2 MO2 2 MP2 2 MP1 2 MO3 2 MO4 3 DP2 1} {
    set x [expr {[mos $name pfet $x $pfet_y 10 4 $nf] + 0.8}]
}
gate -1 MO1 MO4
bridge MP2 1 -1
foreach name {DP1 DP2} {
    shorted $name 1
    tie $name {0 1} $vdd_track
}
foreach name {MO1 MO2 MP2 MP1 MO3 MO4} {tie $name {0 2} $vdd_track}

# start-up stack: MS1 to MS3 are the three fingers of one device, so the
# stripes between them are s1 and s2; vdd enters on the left, st leaves on the right
mos MS pfet 11.16 $stack_y 0.5 20 3
gate -1 MS

# n-well with its tap ring on vdd
rect nwell $well_left $well_bottom $well_right $well_top
set inner_left [expr {$well_left + 0.33}]
set inner_right [expr {$well_right - 0.33}]
set inner_bottom [expr {$well_bottom + 0.33}]
set inner_top [expr {$well_top - 0.33}]
foreach {x0 y0 x1 y1} [list \
        $inner_left $inner_bottom $inner_right [expr {$inner_bottom + 0.41}] \
        $inner_left [expr {$inner_top - 0.41}] $inner_right $inner_top \
        $inner_left $inner_bottom [expr {$inner_left + 0.41}] $inner_top \
        [expr {$inner_right - 0.41}] $inner_bottom $inner_right $inner_top] {
    tap n $x0 $y0 $x1 $y1
    tapmetal $x0 $y0 $x1 $y1
}

# core pair: one row of ten 20 um fingers, MN1's two at the centre between
# the halves of MN2, a dummy at each end
set x 9.0
foreach {name nf} {DN1 1 MN2a 4 MN1 2 MN2b 4 DN2 1} {
    set x [expr {[mos $name nfet $x $nfet_y 20 2 $nf] + 0.8}]
}
gate 1 MN2a MN2b
bridge MN1 1 1
foreach name {DN1 DN2} {
    shorted $name -1
    tie $name {0 1} $vss_track
}
tie MN1 {0 2} $vss_track
foreach name {MN2a MN2b} {
    tie $name {0 2 4} $ns_track
    tie $name {1 3} $pb_track
}

# start-up nfets, MS4's first gate under MP1's drain
set nb_x [stripe MP1 1]
mos MS4 nfet [expr {$nb_x - 1.29}] $nfet_y 20 2 2
mos MS5 nfet 74.8 $vss_track 2 1 1
gate 1 MS4
gate 1 MS5
tie MS4 {0 2} $vss_track
tie MS4 1 $st_track
tie MS5 0 $vss_track

# vdd
horizontal metal2 $vdd_track 0 $inner_right 1
via1 [expr {$inner_left + 0.205}] $vdd_track
via1 [expr {$inner_right - 0.205}] $vdd_track
rect metal1 $inner_left [expr {$stack_y - 0.25}] [stripe MS 0] [expr {$stack_y + 0.25}]

# vss, out to the ring on both sides
horizontal metal2 $vss_track [expr {[stripe DN1 0] - 0.16}] [expr {$width - 0.5}]
via1 [expr {$width - 1.0}] $vss_track
set x [expr {[stripe MS 0] + 3.0}]
set y [edge MS -1 0.325]
via1 $x $y
horizontal metal2 $y 0.5 [expr {$x + 0.16}] 0.32
via1 1.0 $y

# outputs straight up to the top edge
foreach name {MO1 MO2 MO3} {
    set x [stripe $name 1]
    via1 $x $drain_y
    vertical metal2 $x [expr {$drain_y - 0.16}] $height
}
tie MO4 {1 3} $drain_y
horizontal metal2 $drain_y [expr {[stripe MO4 1] - 0.16}] [expr {[stripe MO4 3] + 0.16}]
vertical metal2 [stripe MO4 2] $drain_y $height

# nb: MP1's drain down on metal3 to MS4's gate strap, which is joined to
# the row's over the dummy
set strap [edge MS4 1 0.325]
set x [expr {[stripe MN2b 4] - 0.4}]
via1 $x $strap
via1 $nb_x $strap
horizontal metal2 $strap [expr {$x - 0.16}] [expr {$nb_x + 0.16}] 0.32
via1 $nb_x $drain_y
vertical metal2 $nb_x [expr {$drain_y - 0.16}] [expr {$drain_y + 0.8}] 0.4
via2 $nb_x [expr {$drain_y + 0.6}]
vertical metal3 $nb_x [expr {$strap + 0.6}] [expr {$drain_y + 0.8}] 0.4
via2 $nb_x [expr {$strap + 0.6}]
vertical metal2 $nb_x [expr {$strap - 0.16}] [expr {$strap + 0.8}] 0.4

# pb: from the mirror's gate strap down to MN2's drains and to MS5
set pb_strap [edge MP2 -1 0.325]
set x [stripe MP2 1]
via1 $x $pb_strap
vertical metal2 $x [expr {$pb_track - 0.25}] [expr {$pb_strap + 0.16}]
horizontal metal2 $pb_track [expr {[stripe MN2a 1] - 0.16}] [expr {$x + 0.3}]
set x [stripe MS5 1]
via1 $x [expr {$vss_track + 0.6}]
vertical metal2 $x [expr {$vss_track + 0.44}] [expr {$pb_strap + 0.16}] 0.4
via1 [expr {[stripe MO4 3] - 0.3}] $pb_strap
horizontal metal2 $pb_strap [expr {[stripe MO4 3] - 0.46}] [expr {$x + 0.2}] 0.32

# st: MS4's drain across to MS5's gate and up to the stack
set x [stripe MS 3]
horizontal metal2 $st_track [expr {[stripe MS4 1] - 0.16}] [lindex $device(MS5) 0]
vertical metal2 $x $st_track [expr {$stack_y + 0.16}] 0.4
via1 $x $stack_y
set x [lindex $device(MS5) 0]
set y [edge MS5 1 0.325]
via1 $x $y
vertical metal2 $x [expr {$y - 0.16}] [expr {$st_track + 0.25}] 0.4

# ns and the resistor heads: R1 to ns on the left, the two units joined on
# the right, R2 down to the ring
set left [expr {$res_x - $res_head}]
set right [expr {$res_x + $res_head}]
horizontal metal2 $ns_track [expr {$ns_x - 0.3}] [expr {[stripe MN2b 4] + 0.16}]
vertical metal2 $ns_x [expr {$r1_y - 0.16}] [expr {$ns_track + 0.25}]
via1 $ns_x $r1_y
horizontal metal1 $r1_y $ns_x $left 1
vertical metal1 $right $r2_y $r1_y 1
vertical metal1 $left 1.0 $r2_y 1

ring 0 0 $width $height

# substrate strips below and above the nfets, so that every n-diffusion
# lies within 15 um of a tap; their metal runs onto the ring
foreach y {20.5 46.0} {
    tap p 2.5 $y [expr {$width - 2.5}] [expr {$y + 0.41}]
    tapmetal 2.5 $y [expr {$width - 2.5}] [expr {$y + 0.41}]
    rect metal1 1.0 [expr {$y + 0.06}] [expr {$width - 1.0}] [expr {$y + 0.35}]
}

# ports in the order of the schematic
foreach name {ib_high ib_low ib_f1 ib_f2} x [list [stripe MO1 1] [stripe MO2 1] [stripe MO3 1] [stripe MO4 2]] index {1 2 3 4} {
    pin $name $index metal2 [expr {$x - 0.3}] [expr {$height - 1.0}] [expr {$x + 0.3}] $height
}
pin vdd 5 metal2 0 [expr {$vdd_track - 0.5}] 1 [expr {$vdd_track + 0.5}]
pin vss 6 metal1 0 0 2 2

select top cell
file mkdir build/layout
gds write build/layout/bias_gen.gds
lef write build/layout/bias_gen.lef -hide
quit -noprompt
