# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_high.tcl
# writes build/layout/pga_high.gds; units are microns

# side of the C_FB_H unit, which W and L in cells/rnet_high.sch must follow
set cap_side 28.5

source [file join [file dirname [info script]] opamp.tcl]

cellname rename (UNNAMED) pga_high

draw_opamp
load pga_high

# one row of 20 equal units: a dummy at each end, R_IN_H on ten units and
# R_FB_H on eight, each set mirrored about the middle of the row so both
# strings share its centroid
draw_pga 19 {18 16 14 12 10 9 7 5 3 1} {2 4 6 8 11 13 15 17} bottom 4

select top cell
file mkdir build/layout
gds write build/layout/pga_high.gds
lef write build/layout/pga_high.lef -hide
quit -noprompt
