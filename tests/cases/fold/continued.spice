* a continuation line, which the folder does not read
.subckt star a vss
Cw0 a f1
+ 1f
Cw1 f1 vss 1f
.ends star
