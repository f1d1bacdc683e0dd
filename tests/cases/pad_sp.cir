* Test deck for tools/wrdata.tcl: the 6.02 dB matched T pad (power loss 4) between two 50 ohm ports,
* .sp written by wrdata: |S21| = |S12| = 0.5, S11 = S22 = 0; and a real vector beside complex ones.
.param rz=50 kv=2
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50
r1 in mid {rz*(kv-1)/(kv+1)}
r2 mid 0 {2*rz*kv/(kv*kv-1)}
r3 mid out {rz*(kv-1)/(kv+1)}
.control
set wr_singlescale
set wr_vecnames
sp lin 11 2e9 7e9
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
tran 10p 1n
wrdata tran.txt v(mid) v(in)
.endc
.end
