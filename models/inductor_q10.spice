* ind_q10: lumped on-chip inductor outside the drawn core.
* A series L and R with R = 2*pi*4.4GHz*L/10, so Q = 10 at 4.4 GHz and rises with frequency
* (pessimistic for stability above the band, as the plan asks). R carries the DC current and costs
* headroom: the benches see that drop. The resistor is an ideal element on purpose: it stands for
* the winding's loss, which lies outside the drawn core and the kit's resistor models.
.subckt ind_q10 p n l=1n
l1 p mid {l}
r1 mid n {2*3.14159265*4.4e9*l/10}
.ends ind_q10
