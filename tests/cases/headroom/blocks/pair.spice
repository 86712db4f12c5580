* test pair
.subckt pair top bottom vss
Xq1 top mid bottom vss npn13G2 Nx=1
Xr1 top mid vss rppd w=1u l=1u
.ends pair
