Whole circuit test deck
.include $ROOT/spice/top.spice
Xdut in out top
.end
