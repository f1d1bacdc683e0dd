* Test deck for tools/post_tone.tcl: a 4.4 GHz tone of 20 mV open-circuit amplitude from a 50 ohm source
* through a matched T pad of 6.02 dB (power loss 4) into 50 ohm: transducer gain 20 log10(1/2) = -6.0206 dB.
.param rz=50 kv=2
vemf emf 0 sin(0 20m 4.4e9)
rs emf in {rz}
r1 in mid {rz*(kv-1)/(kv+1)}
r2 mid 0 {2*rz*kv/(kv*kv-1)}
r3 mid rfout {rz*(kv-1)/(kv+1)}
rl rfout 0 {rz}
.control
set wr_singlescale
set wr_vecnames
tran 5p 6n 0 7p
wrdata tone.txt v(emf) v(rfout)
.endc
.end
