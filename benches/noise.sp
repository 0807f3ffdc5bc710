nevrange input noise referred to the filter node
* every switch in the signal path is open, and the external resistors are
* noiseless because their noise belongs to the source
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vvcm vcm_ideal 0 2.5
rvcm vcm_ideal vcm 10 noisy=0
vsrc src_ideal 0 dc 2.5 ac 1
rsrc src_ideal src 50 noisy=0
rfilter src ain 1k noisy=0
cfilter ain 0 1n
vtrack track 0 0
vdrive drive 0 0
vpreset preset 0 0

xdut ain vcm out_high out_low track drive preset vdd vdd_logic 0 nevrange

* samplers holding, so that their switches are off
vclk clk 0 0
vclk_b clk_b 0 {vdd}
xsample_high out_high samp_high clk clk_b vdd 0 sampler
xsample_low out_low samp_low clk clk_b vdd 0 sampler

.include $ROOT/benches/sampler.spice

.include $ROOT/spice/pga_high.spice
.include $ROOT/spice/pga_low.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/nevrange.spice

.control
set num_threads=1
set sqrnoise

* gain from the filter node, point by point, and at 10 Hz
ac dec 20 10 100meg
let gain_low = abs(v(out_low) / v(ain))
let gain_high = abs(v(out_high) / v(ain))
let dc_low = gain_low[0]
let dc_high = gain_high[0]
set gain_plot = $curplot
set dc_low = "$&dc_low"
set dc_high = "$&dc_high"

* low range, in band point by point and the whole band by the dc gain
* noise leaves its integrated plot current, and the spectrum is the one before
noise v(out_low) vsrc dec 20 10 100meg
setplot previous
let band = frequency le 100.001e3
let referred = band * onoise_spectrum / {$gain_plot}.gain_low ^ 2
let band_power = integ(referred)
let output_power = integ(onoise_spectrum)
let last = length(frequency) - 1
let low_uv = 1e6 * sqrt(band_power[last])
let low_full_uv = 1e6 * sqrt(output_power[last]) / $dc_low
set low_uv = "$&low_uv"
set low_full_uv = "$&low_full_uv"

noise v(out_high) vsrc dec 20 10 100meg
setplot previous
let output_power = integ(onoise_spectrum)
let last = length(frequency) - 1
let high_full_uv = 1e6 * sqrt(output_power[last]) / $dc_high

echo "low_uv = $low_uv"
echo "low_full_uv = $low_full_uv"
echo "high_full_uv = $&high_full_uv"
.endc
.end
