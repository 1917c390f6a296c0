Tunko tuning bench, range B
.include $ROOT/spice/tunko.spice
.include $ROOT/benches/drive.inc
.param range_level=1 vtune_level=0.2
.include $ROOT/benches/tune.inc
.end
