* ----------------------------------------------------------------------------
* model_loop.spice   read-configuration loops in fast mode
* ----------------------------------------------------------------------------
.param speed = 1
.include $ROOT/benches/loop_read.spice
.end
