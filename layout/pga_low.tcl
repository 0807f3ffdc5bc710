# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_low.tcl
# writes build/layout/pga_low.gds; units are microns

# side of the C_FB_L unit, which W and L in cells/rnet_low.sch must follow
set cap_side 27.82

source [file join [file dirname [info script]] opamp.tcl]

cellname rename (UNNAMED) pga_low

draw_opamp
load pga_low

# floor plan: the row of units centred on y = 0 with metal2 tracks in the
# channels above and below it, the op-amp below its left end, C_FB_L beside
# the op-amp with its top plates joined on the line of sum
set pitch 7.0
set last 38
set pad 37.02
set inner 40.5
set outer 43.0
set fb_track 45.5
set sum_line -46.5
set sum_x -4.5
set amp_x -8.34
set amp_y -167.36
set columns 2
set cap_half_width [cap_half_width $columns $cap_side]
set cap_half_height [cap_half_height $columns $cap_side]
set cap_x [expr {$amp_x + 122.34 + $cap_half_width}]
set cap_y [expr {$sum_line - 1.4 - $cap_half_height}]
set cap_bottom_line [expr {$cap_y - $cap_half_height - 1.4}]
set fb_x [expr {$cap_x + $cap_half_width + 2.5}]
set ring_left -14.0
set ring_right 275.0
set ring_top 48.5
set ring_bottom -171.5

place opamp $amp_x $amp_y

# resistor array
# one row of 39 equal units: a dummy at each end, R_IN_L on five units placed
# symmetrically about the centre one and R_FB_L on the other 32, so both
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
# are joined above the array and the bottom plates (fb) below it
set cap [generate sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side nx $columns ny $columns]
place $cap $cap_x $cap_y
set top_edge [expr {$cap_y + $cap_half_height}]
set bottom_edge [expr {$cap_y - $cap_half_height}]
for {set k 0} {$k < $columns} {incr k} {
    lassign [cap_column $k] plate strip
    vertical metal4 $plate [expr {$top_edge - 0.1}] [expr {$sum_line + 0.5}] 0.52
    vertical metal4 $strip [expr {$cap_bottom_line - 0.5}] [expr {$bottom_edge + 0.1}] 0.52
}
lassign [cap_column 0] first_plate first_strip
lassign [cap_column [expr {$columns - 1}]] last_plate last_strip
horizontal metal4 $sum_line [expr {$first_plate - 0.26}] [expr {$last_plate + 0.26}] 1
horizontal metal4 $cap_bottom_line [expr {$first_strip - 0.26}] [expr {$last_strip + 0.26}] 1

# sum: tops of units 1 and 5, down the left of the row to the op-amp's
# inverting input, and across above the op-amp to the top plates
head 1 top $outer
head 5 top $outer
track $sum_x [unit_x 5] $outer
vertical metal2 $sum_x [expr {$amp_y + 118.56}] [expr {$outer + 0.5}] 1
track $sum_x $first_plate $sum_line
square metal3 $first_plate $sum_line 0.5
via2 $first_plate $sum_line
via3 $first_plate $sum_line

# fb: top of unit 37, back across above the row on metal3 and down the right
# of the array to the bottom plates
set x [unit_x 37]
head 37 top $outer
vertical metal2 $x [expr {$outer - 0.5}] [expr {$fb_track + 0.5}] 1
via2 $x $fb_track
horizontal metal3 $fb_track [expr {$fb_x - 0.5}] [expr {$x + 0.5}] 1
vertical metal3 $fb_x [expr {$cap_bottom_line - 0.5}] [expr {$fb_track + 0.5}] 1
horizontal metal3 $cap_bottom_line [expr {$last_strip - 0.5}] [expr {$fb_x + 0.5}] 1
via3 $last_strip $cap_bottom_line

# ain: bottom of unit 33 out to the right edge
head 33 bottom $outer
track [unit_x 33] [expr {$ring_right - 0.5}] [expr {-$outer}]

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
