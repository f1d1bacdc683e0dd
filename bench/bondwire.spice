* bondwire: n bond wires in parallel between a and b, each of inductance lw and resistance rw (mutual
* coupling between the wires not counted, so n wires give lw/n and rw/n).
.subckt bondwire a b n=1 lw=0.5n rw=0.05
lw a m {lw/n}
rw m b {rw/n}
.ends bondwire
