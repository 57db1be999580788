* loops on itself
.include $ROOT/tests/cases/include_loop.spice
