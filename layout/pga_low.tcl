# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_low.tcl
# writes build/layout/pga_low.gds; units are microns

source [file join [file dirname [info script]] opamp.tcl]

cellname rename (UNNAMED) pga_low

proc unit_x {i} { return [expr {$i * $::pitch}] }

proc head {i side track} {
    via1 [unit_x $i] [expr {$side eq "top" ? $track : -$track}]
}

# piece of track on metal2 between two units
proc track {x0 x1 y} {
    horizontal metal2 $y [expr {min($x0, $x1) - 0.5}] [expr {max($x0, $x1) + 0.5}] 1
}

# series connections alternate between the channels below and above the row
proc string_wire {units side track} {
    set previous {}
    foreach i $units {
        if {$previous ne {}} {
            head $previous $side $track
            head $i $side $track
            track [unit_x $previous] [unit_x $i] [expr {$side eq "top" ? $track : -$track}]
            set side [expr {$side eq "top" ? "bottom" : "top"}]
        }
        set previous $i
    }
}

draw_opamp
load pga_low

# floor plan: the row of units centred on y = 0 with metal2 tracks in the
# channels above and below it, the op-amp below its left end, C_FB_L beside
# the op-amp
set pitch 7.0
set last 38
set pad 37.02
set inner 40.5
set outer 43.0
set fb_track 45.5
set sum_line -46.5
set sum_x -4.5
set fb_x 271.0
set amp_x -8.34
set amp_y -167.36
set cap_x 145.0
set cap_y -80.0
set ring_left -14.0
set ring_right 275.0
set ring_top 48.5
set ring_bottom -171.5

place opamp $amp_x $amp_y

# resistor array
# one row of 39 equal units: a dummy at each end, R_IN_L on five units placed
# symmetrically about the centre unit and R_FB_L on the other 32, so both
# strings share the row's centroid
set input_units {33 26 19 12 5}
set dummies [list 0 $last]
set feedback_units {}
for {set i 1} {$i < $last} {incr i} {
    if {[lsearch $input_units $i] < 0} { lappend feedback_units $i }
}

set unit [generate sky130_fd_pr__res_high_po_5p73 l 70 guard 0]
for {set i 0} {$i <= $last} {incr i} {
    set x [unit_x $i]
    place $unit $x 0

    # every unit gets the same stubs, from both heads to the outer tracks
    vertical metal1 $x [expr {$pad - 1.0}] [expr {$outer + 0.5}] 1
    vertical metal1 $x [expr {-$outer - 0.5}] [expr {1.0 - $pad}] 1
}

# R_IN_L from ain at the bottom of unit 33 to sum at the top of unit 5
string_wire $input_units top $outer

# R_FB_L from sum at the top of unit 1 to fb at the top of unit 37
string_wire $feedback_units bottom $inner

# dummies on vss, out to the ring
foreach i $dummies {
    set x [unit_x $i]
    set edge [expr {$i == 0 ? $ring_left : $ring_right}]
    foreach y [list $outer [expr {-$outer}]] {
        horizontal metal1 $y [expr {min($x, $edge)}] [expr {max($x, $edge)}] 1
    }
}

# C_FB_L
# the generator joins the units of each column only, so the top plates (sum)
# are joined above the units and the bottom plates (fb) below them
set cap [generate sky130_fd_pr__cap_mim_m3_1 w 28.5 l 28.5 nx 2 ny 2]
place $cap $cap_x $cap_y
foreach x {-16.51 15.05} {
    vertical metal4 [expr {$cap_x + $x}] [expr {$cap_y + 30.0}] [expr {$cap_y + 32.0}] 0.52
}
horizontal metal4 [expr {$cap_y + 31.5}] [expr {$cap_x - 16.77}] [expr {$cap_x + 15.31}] 1
foreach x {-0.87 30.7} {
    vertical metal4 [expr {$cap_x + $x}] [expr {$cap_y - 32.0}] [expr {$cap_y - 30.0}] 0.52
}
horizontal metal4 [expr {$cap_y - 31.5}] [expr {$cap_x - 1.12}] [expr {$cap_x + 30.96}] 1

# sum: tops of units 1 and 5, down the left of the row to the op-amp's
# inverting input, and across to the top plates
head 1 top $outer
head 5 top $outer
track $sum_x [unit_x 5] $outer
vertical metal2 $sum_x [expr {$amp_y + 118.56}] [expr {$outer + 0.5}] 1
set x [expr {$cap_x + 8.0}]
track $sum_x $x $sum_line
vertical metal4 $x [expr {$cap_y + 31.5}] [expr {$sum_line + 0.5}] 1
square metal3 $x $sum_line 0.5
via2 $x $sum_line
via3 $x $sum_line

# fb: top of unit 37, down the right of the row on metal3 to the bottom plates
set x [unit_x 37]
head 37 top $outer
vertical metal2 $x [expr {$outer - 0.5}] [expr {$fb_track + 0.5}] 1
via2 $x $fb_track
horizontal metal3 $fb_track [expr {$x - 0.5}] [expr {$fb_x + 0.5}] 1
vertical metal3 $fb_x [expr {$cap_y - 32.0}] [expr {$fb_track + 0.5}] 1
set x [expr {$cap_x + 28.0}]
horizontal metal3 [expr {$cap_y - 31.5}] [expr {$x - 0.5}] [expr {$fb_x + 0.5}] 1
via3 $x [expr {$cap_y - 31.5}]

# ain: bottom of unit 33 out to the right edge
head 33 bottom $outer
track [unit_x 33] $ring_right [expr {-$outer}]

ring $ring_left $ring_bottom $ring_right $ring_top

# op-amp's vss onto the ring
rect metal2 $ring_left [expr {$amp_y + 30.45}] [expr {$amp_x + 1}] [expr {$amp_y + 34.45}]
via1 [expr {$ring_left + 1}] [expr {$amp_y + 32.45}]

# ports in the order of the schematic, the op-amp's pins run out to the left edge
pin ain 1 metal2 [expr {$ring_right - 1}] [expr {-$outer - 0.5}] $ring_right [expr {-$outer + 0.5}]
pin vcm 2 metal2 $ring_left [expr {$amp_y + 88.34}] [expr {$amp_x + 1}] [expr {$amp_y + 88.84}]
pin out 3 metal2 [expr {$amp_x + 99.0}] [expr {$amp_y + 118.56}] [expr {$amp_x + 100.0}] [expr {$amp_y + 119.36}]
pin fb 4 metal3 [expr {$fb_x - 0.5}] 0 [expr {$fb_x + 0.5}] 2
pin sum 5 metal2 [expr {$sum_x - 0.5}] 0 [expr {$sum_x + 0.5}] 2
pin ibias 6 metal2 $ring_left [expr {$amp_y + 36}] [expr {$amp_x + 1}] [expr {$amp_y + 36.5}]
pin vdd 7 metal2 $ring_left [expr {$amp_y + 6.15}] [expr {$amp_x + 1}] [expr {$amp_y + 7.15}]
pin vss 8 metal1 $ring_left $ring_bottom [expr {$ring_left + 2}] [expr {$ring_bottom + 2}]

select top cell
file mkdir build/layout
gds write build/layout/pga_low.gds
lef write build/layout/pga_low.lef -hide
quit -noprompt
