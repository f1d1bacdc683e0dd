* lna_pins: the LNA's range and code pins, each driven through 1 kOhm (as from a CMOS driver) at a level
* that follows the supply node vsup, so that they ramp with a ramped supply. Parameters: listen_on (0 or 1),
* code_in and code_mid (0 to 7, bit 0 the LSB). The enable pin is each bench's own.
.func bit0(c) {c - 2*floor(c/2)}
.func bit1(c) {floor(c/2) - 2*floor(c/4)}
.func bit2(c) {floor(c/4) - 2*floor(c/8)}
.subckt lna_pins vsup listen cin0 cin1 cin2 cmid0 cmid1 cmid2 listen_on=0 code_in=0 code_mid=0
blisten nl 0 v = {listen_on} * v(vsup)
rlisten nl listen 1k
bcin0 ni0 0 v = {bit0(code_in)} * v(vsup)
rcin0 ni0 cin0 1k
bcin1 ni1 0 v = {bit1(code_in)} * v(vsup)
rcin1 ni1 cin1 1k
bcin2 ni2 0 v = {bit2(code_in)} * v(vsup)
rcin2 ni2 cin2 1k
bcmid0 nm0 0 v = {bit0(code_mid)} * v(vsup)
rcmid0 nm0 cmid0 1k
bcmid1 nm1 0 v = {bit1(code_mid)} * v(vsup)
rcmid1 nm1 cmid1 1k
bcmid2 nm2 0 v = {bit2(code_mid)} * v(vsup)
rcmid2 nm2 cmid2 1k
.ends lna_pins
* search_off: the start-up search's control pins (det_en, az, cmp_clk) held low through 1 kOhm to gnd, as lna_cal
* leaves them once done; the benches that run no search use it.
.subckt search_off det_en az cmp_clk gnd
rdet det_en gnd 1k
raz az gnd 1k
rclk cmp_clk gnd 1k
.ends search_off
