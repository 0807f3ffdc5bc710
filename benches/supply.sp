nevrange supply current, input at vcm, clocks running
.param sampler_running=1
vsrc src_ideal 0 2.5
vtrack track_src 0 0
vdrive drive_src 0 0
vpreset preset_src 0 0
.include $ROOT/benches/channel.spice
.include $ROOT/spice/pga_high.spice
.include $ROOT/spice/pga_low.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/nevrange.spice

* every block is extracted and renumbered, so the current is taken from the
* supply pin alone; the opamp bench gives each op-amp's own
.save i(vdd)
.tran 20n 100u

.control
set num_threads=1
run
meas tran supply avg i(vdd) from=50u to=100u > /dev/null
let current_ma = -supply * 1e3
echo "current_ma = $&current_ma"
.endc
.end
