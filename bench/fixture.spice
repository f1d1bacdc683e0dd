* fixture: the supply and the control pins of the LNA in every bench.
* The supply is {vdd}. Control pins (en, listen, codes) are driven through 1 kOhm, as from a CMOS driver.
* A bench sets: .param listen_on (0 or 1), code_in, code_mid (0 to 7); en is held high here (benches
* that switch en or ramp the supply have their own sources).
.func bit0(c) {c - 2*floor(c/2)}
.func bit1(c) {floor(c/2) - 2*floor(c/4)}
.func bit2(c) {floor(c/4) - 2*floor(c/8)}
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
vlisten li_s 0 {vdd*listen_on}
rlisten li_s listen 1k
vcin0 ci0_s 0 {vdd*bit0(code_in)}
rcin0 ci0_s cin0 1k
vcin1 ci1_s 0 {vdd*bit1(code_in)}
rcin1 ci1_s cin1 1k
vcin2 ci2_s 0 {vdd*bit2(code_in)}
rcin2 ci2_s cin2 1k
vcmid0 cm0_s 0 {vdd*bit0(code_mid)}
rcmid0 cm0_s cmid0 1k
vcmid1 cm1_s 0 {vdd*bit1(code_mid)}
rcmid1 cm1_s cmid1 1k
vcmid2 cm2_s 0 {vdd*bit2(code_mid)}
rcmid2 cm2_s cmid2 1k
