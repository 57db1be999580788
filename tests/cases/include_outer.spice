* case deck
.include $ROOT/tests/cases/include_inner.spice
Vb b 0 1
.end
