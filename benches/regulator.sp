Coprail regulator: start-up at 1 mA, locked window, 1 to 20 mA and 20 to 1 mA steps

.param in_refresh=0
.include $ROOT/benches/regulator.inc
.end
