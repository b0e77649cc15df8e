* Test top level
.subckt top in out
Xfront in mid block
Xcore mid
+ out core
.ends top
