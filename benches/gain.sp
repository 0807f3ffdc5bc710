nevrange gain of both ranges at dc
.param sampler_running=1
vsrc src_ideal 0 dc 2.5 ac 1
vtrack track_src 0 0
vdrive drive_src 0 0
vpreset preset_src 0 0
.include $ROOT/benches/channel.spice
.include $ROOT/spice/pga_high.spice
.include $ROOT/spice/pga_low.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/nevrange.spice

.control
set num_threads=1

* both ranges at the same two points inside the low range
dc vsrc 2.3 2.7 0.4
let span = v(ain)[1] - v(ain)[0]
let gain_high = -(v(out_high)[1] - v(out_high)[0]) / span
let gain_low = -(v(out_low)[1] - v(out_low)[0]) / span
let mismatch_pct = 100 * (gain_low / (8 * gain_high) - 1)
echo "gain_high = $&gain_high"
echo "gain_low = $&gain_low"
echo "mismatch_pct = $&mismatch_pct"

* input offsets, ain - vcm where each output crosses vcm, from the same points
let x = v(ain) - v(vcm)
let y_high = v(out_high) - v(vcm)
let y_low = v(out_low) - v(vcm)
let offset_high_mv = 1e3 * (x[0] - y_high[0] * (x[1] - x[0]) / (y_high[1] - y_high[0]))
let offset_low_mv = 1e3 * (x[0] - y_low[0] * (x[1] - x[0]) / (y_low[1] - y_low[0]))
let offset_diff_mv = offset_low_mv - offset_high_mv
echo "offset_high_mv = $&offset_high_mv"
echo "offset_low_mv = $&offset_low_mv"
echo "offset_diff_mv = $&offset_diff_mv"

* poles, -3 dB from ain to each output with the input at vcm and the stand-ins tracking
ac dec 200 1k 2meg
let mag_high = abs(v(out_high) / v(ain))
let mag_low = abs(v(out_low) / v(ain))
let half_high = mag_high[0] / sqrt(2)
let half_low = mag_low[0] / sqrt(2)
meas ac pole_high when mag_high=$&half_high fall=1 > /dev/null
meas ac pole_low when mag_low=$&half_low fall=1 > /dev/null
let pole_high_khz = pole_high / 1e3
let pole_low_khz = pole_low / 1e3
let pole_diff_pct = 100 * (pole_low / pole_high - 1)
echo "pole_high_khz = $&pole_high_khz"
echo "pole_low_khz = $&pole_low_khz"
echo "pole_diff_pct = $&pole_diff_pct"
.endc
.end
