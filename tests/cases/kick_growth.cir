* kick_growth: a test input for the kick bench's integration method (bench/kick.sp), not part of the IP.
* An undamped 5 GHz LC tank at rfout with a net negative conductance, so that its mode grows with a 50 ns
* time constant (2 C / |G| = 50 ns), review R8's case; a 1 mA, 40 ps current pulse at 1 ns kicks it, and
* rfout is written as the kick deck writes it. METHOD and STEP are replaced before a run:
*   sed 's/METHOD/gear/; s/STEP/8p/g' tests/cases/kick_growth.cir > kick.cir; ngspice -b kick.cir
*   SIGNOFF_DIR=. tclsh tools/post_kick.tcl 1e-9 8e-9 2e-9 24e-9 10e-6
* Run here (ngspice-45): gear at 8 ps printed decay 0.29, rising_steps 0 (judged stable: the method's own
* damping, 9.3 ns at 5 GHz, beats the growth); trap at 16 ps printed decay 1.30, rising_steps 7 (growing; exp(16/50) = 1.38).
.param c0=1p l0={1/((2*3.14159265*5e9)**2*1p)} g0={-2*1p/50n}
c1 rfout 0 {c0}
l1 rfout 0 {l0}
g1 rfout 0 rfout 0 {g0}
i1 0 rfout pwl(0 0 1n 0 1.02n 1m 1.04n 0)
.option method=METHOD
.control
set wr_singlescale
set wr_vecnames
tran STEP 25n 0 STEP
wrdata kick_growth.txt v(rfout)
.endc
.end
