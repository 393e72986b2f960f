Coprail regulator with the 1 to 20 mA step started inside a refresh of X

.param in_refresh=1
.include $ROOT/benches/regulator.inc
.end
