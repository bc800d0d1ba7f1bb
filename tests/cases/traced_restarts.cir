* glasp test deck (issue 24): a DC sweep whose points 6 and 8 Newton cannot reach from the point
* before (the applied voltage jumps from 0.5 to 30 V, then from 0.3 to 50 V, through 1 kohm into an
* exponential current with no limiting), so ngspice solves them again with gmin stepping
VX x 0 0
B1 a 0 V=pwl(v(x), 0, 0, 5, 0.5, 6, 30, 7, 0.3, 8, 50, 10, 0.7)
R1 a b 1k
B2 b 0 I=1e-15*(exp(v(b)/0.02585)-1)
.control
set wr_singlescale
set wr_vecnames
trace v(x)
dc VX 0 10 1
wrdata t.dat v(b)
.endc
.end
