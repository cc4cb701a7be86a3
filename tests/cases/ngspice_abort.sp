* ngspice aborts: a longest step of 1e6 s makes its least step (1e-11 of that) longer than the edge
V1 in 0 pwl(0 0 1n 0 1.01n 1)
R1 in n1 1k
D1 n1 0 dmod
C1 n1 0 1p
.model dmod d is=1e-14
.control
tran 1p 3n 0 1e6
quit
.endc
.end
