Block test deck
Xblock in out block w=2
.end
