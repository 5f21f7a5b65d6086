* RC charging from a 1 V step, tau = 1 ms
V1 in 0 pwl(0 0 1u 1)
R1 in out 1k
C1 out 0 1u
.end
