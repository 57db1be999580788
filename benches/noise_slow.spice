* ----------------------------------------------------------------------------
* noise_slow.spice   sampled noise estimate, slow mode
* ----------------------------------------------------------------------------
.param m           = 4
.param speed_level = 0
.include $ROOT/benches/noise.spice
.end
