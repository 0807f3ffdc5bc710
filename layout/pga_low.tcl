# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_low.tcl
# writes build/layout/pga_low.gds; units are microns

# side of the C_FB_L unit, which W and L in cells/rnet_low.sch must follow
set cap_side 27.82

source [file join [file dirname [info script]] opamp.tcl]

cellname rename (UNNAMED) pga_low

draw_opamp
load pga_low

# one row of 39 equal units: a dummy at each end, R_IN_L on five units placed
# symmetrically about the centre one and R_FB_L on the other 32, so both
# strings share the row's centroid
set last 38
set input_units {33 26 19 12 5}
set feedback_units {}
for {set i 1} {$i < $last} {incr i} {
    if {[lsearch $input_units $i] < 0} { lappend feedback_units $i }
}
draw_pga $last $input_units $feedback_units top 2

select top cell
file mkdir build/layout
gds write build/layout/pga_low.gds
lef write build/layout/pga_low.lef -hide
quit -noprompt
