* a bench deck without the IP include
V1 a 0 1
R1 a 0 1k
.op
.end
