* Test deck for tools/noise.tcl (design review R3): a matched 50 ohm T pad of power loss L = 4 (6.02 dB)
* between a source and a load resistor made silent (noisy=0), .noise at 85 C. The pad's resistors are
* noisy at T = 358.15 K, so F = 1 + (L - 1) T / 290 = 4.70500.
* Series arms Z0 (K - 1) / (K + 1), shunt arm 2 Z0 K / (K^2 - 1), K = sqrt(L) = 2.
.param rz=50 kv=2
.temp 85
vsrc emf 0 dc 0 ac 1
rs emf in {rz} noisy=0
r1 in mid {rz*(kv-1)/(kv+1)}
r2 mid 0 {2*rz*kv/(kv*kv-1)}
r3 mid out {rz*(kv-1)/(kv+1)}
rl out 0 {rz} noisy=0
.control
set numdgt=12
noise v(out) vsrc lin 1 4.4e9 4.4e9 1
print all > noise.txt
.endc
.end
