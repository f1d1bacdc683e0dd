Provant pdet alone: slope, settling, input capacitance and currents, both ranges, the corner's d2
* Each range's pdet is fed from d2's Thevenin source at this corner (bench/pdet_port.spice): its DC level, the
* open-circuit swing of the tone and d2's impedance at 4.4 GHz as a series R and L. det_en rises at 2 ns (0.2 ns
* edge, 1 kOhm). The tone is -46 dBm to 160 ns, -44 dBm to 230 ns, -46 dBm to 300 ns (1 ns amplitude ramps).
* tools/post_pdet.tcl reads out of both (pdet.txt): slope = half the change between the two levels (each the mean
* over 88 whole periods before a step), settle_ns = the latest time, rise or fall, either range, after which out
* stays within 1 % of that change of its final level. Cin from AC at 4.4 GHz on two more copies, det_en high and
* low; currents from the transient.
.include ../ip/pdet.spice
.include pdet_port.spice
.param vdd=1.2
.param w = {2*3.14159265358979*4.4e9}
.param lo = {pow(10, -1/20)}
.param hi = {pow(10, 1/20)}
.param cload = 30f

* ---- tone amplitude, relative to -45 dBm
vam am 0 pwl(0 {lo} 160n {lo} 161n {hi} 230n {hi} 231n {lo})
ven en_s 0 pwl(0 0 2n 0 2.2n {vdd})

* ---- full range
vddf vddf 0 {vdd}
bthf thf 0 v = {d2dc_full} + {vsw_full} * v(am) * sin({w} * time)
rthf thf mf {zr_full}
lthf mf inf {zl_full}
renf en_s enf 1k
xf inf outf vddf 0 enf pdet
clf outf 0 {cload}

* ---- listen range
vddl vddl 0 {vdd}
bthl thl 0 v = {d2dc_listen} + {vsw_listen} * v(am) * sin({w} * time)
rthl thl ml {zr_listen}
lthl ml inl {zl_listen}
renl en_s enl 1k
xl inl outl vddl 0 enl pdet
cll outl 0 {cload}

* ---- input capacitance and currents, det_en high and low
vddn vddn 0 {vdd}
vinn inn 0 dc {d2dc_full} ac 1
xn inn outn vddn 0 vddn pdet
vddo vddo 0 {vdd}
vino ino 0 dc {d2dc_full} ac 1
xo ino outo vddo 0 0 pdet

.control
save v(outf) v(outl) i(vddf) i(vddo) i(vddn) i(vinn) i(vino)
ac lin 1 4.4e9 4.4e9
let a = 1e15 * imag(-i(vinn)) / (2*pi*4.4e9)
set cin_on = "$&a"
let a = 1e15 * imag(-i(vino)) / (2*pi*4.4e9)
set cin_off = "$&a"
tran 2p 300n 0 5p
meas tran ion avg i(vddf) from=210n to=230n
meas tran ioff avg i(vddo) from=210n to=230n
let i_on_ua = -1e6 * ion
let i_off_na = -1e9 * ioff
echo "cin_on_ff = $cin_on"
echo "cin_off_ff = $cin_off"
let cin_delta_ff = abs($cin_on - $cin_off)
print cin_delta_ff i_on_ua i_off_na
set wr_singlescale
set wr_vecnames
wrdata pdet.txt v(outf) v(outl)
.endc
