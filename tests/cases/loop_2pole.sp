* Test case for measure/loopgain.py: a known two-pole return ratio from ngspice 45.
* T = 1000 / ((1 + s R1 C1) (1 + s R2 C2)), R1 = R2 = 1k, C1 = 16n (9.95 kHz), C2 = 8p (19.9 MHz).
* Made with: ngspice -b loop_2pole.sp, then the two '#' header lines added to loop_2pole.dat.
V1 in 0 dc 0 ac 1
R1 in n1 1k
C1 n1 0 16n
E1 b1 0 n1 0 1
R2 b1 n2 1k
C2 n2 0 8p
.control
ac dec 50 1e3 1e10
let T = 1000 * v(n2)
wrdata loop_2pole.dat T
.endc
.end
