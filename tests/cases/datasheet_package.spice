* Typed in for tests/datasheet.test: a package subcircuit of three bond-wire instances, one with the
* defaults, one with n alone, one with every parameter; and a line that only names a bondwire.
.subckt lna_package rfin rfout vdd
* xbwold vss 0 bondwire n=2 (a comment, not an instance)
xbwa vdd vdd_die bondwire n=1 lw=1n rw=0.1
xbwb vss_die 0 bondwire n=8
XBWC vss_in 0 bondwire
xlna rfin rfout vdd_die vss_die vss_in lna
.ends lna_package
