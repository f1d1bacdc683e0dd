* tests/model_bench.test: a top netlist in ip/lna.spice's form, typed in, with other inductances (one with
* a unit after its scale, one in plain exponent form) and a $ comment that names another value.
.include ../models/inductor_q10.spice
.include lna_core.spice
.subckt lna rfin rfout vdd vss vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2
xlg rfin rfg ind_q10 l=3.3n     $ gate inductor (l=9n in an older note)
xls s1 vss_in ind_q10 l=550p
xlint d1 sh ind_q10 l=1.05nH
xlout vdd d2 ind_q10 l=1.25e-9
xcore rfg s1 d1 sh d2 rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_core
.ends lna
