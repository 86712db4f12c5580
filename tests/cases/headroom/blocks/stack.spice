* test stack
.subckt stack vcc vss out
Xa vcc out vss pair
Xq2 out vcc inner vss npn13G2
+ Nx=1
Rinner inner vss 1k
.ends stack
