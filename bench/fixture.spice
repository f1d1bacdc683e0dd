* fixture: the supply and the control pins of the LNA in the benches that run from a steady supply.
* The supply is {vdd}; en is held high through 1 kOhm; range and codes come from lna_pins (pins.spice); the
* search's pins are held low (search_off).
* A bench sets: .param listen_on (0 or 1), code_in, code_mid (0 to 7).
.include pins.spice
vdd vdd 0 {vdd}
ren vdd en 1k
xpins vdd listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_pins listen_on={listen_on} code_in={code_in} code_mid={code_mid}
xoff det_en az cmp_clk 0 search_off
