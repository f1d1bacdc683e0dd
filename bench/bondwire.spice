* bondwire: n bondwires in parallel between a die pad (a) and the board (b), each lw in series with rw
* (the package of the architecture: 0.5 nH and 0.05 ohm for each ground bondwire, 1 nH and 0.1 ohm for vdd's).
* Every bench returns the LNA's input-loop ground vss_in to the board through its two bondwires
* (xbwin vss_in 0 bondwire n=2), since they are counted into Ls (ip/lna.spice): the lumped Ls is the
* degeneration less 0.5 nH / 2. The package bench (bench/package.sp) adds vdd's and vss's wires too.
.subckt bondwire a b n=1 lw=0.5n rw=0.05
lw a m {lw/n}
rw m b {rw/n}
.ends bondwire
