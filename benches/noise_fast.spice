* ----------------------------------------------------------------------------
* noise_fast.spice   sampled noise estimate, fast mode
* ----------------------------------------------------------------------------
.param m           = 1
.param speed_level = {vdd}
.include $ROOT/benches/noise.spice
.end
