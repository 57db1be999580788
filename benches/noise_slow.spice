* ----------------------------------------------------------------------------
* noise_slow.spice   sampled noise estimate, slow mode
* ----------------------------------------------------------------------------
.param speed_level = 0
.include $ROOT/benches/noise.spice
.end
