Provant pdet alone: slope, settling, input capacitance and currents, both ranges, the corner's d2
* Each range's pdet is fed from d2's Thevenin source at this corner (bench/pdet_port.spice): its DC level, the
* open-circuit swing of the tone and d2's impedance at 4.4 GHz as a series R and L. det_en is high from the start
* (1 kOhm); out at 30 fF, the held comparator's input. The tone is -46 dBm to 60 ns, -44 dBm to 130 ns, -46 dBm
* to 200 ns (1 ns amplitude ramps).
* tools/post_pdet.tcl reads out of both (pdet.txt): slope = half the change between the two levels (each the mean
* over 88 whole periods before a step), settle_ns = the latest time, rise or fall, either range, after which out
* stays within 1 % of that change of its final level. Cin from AC at 4.4 GHz on two more copies, det_en high and
* low; noise_mv, out's noise from 100 kHz to 10 GHz (.noise on the copy that is on; the comparator's az removes
* what is slower); currents from the transient.
.include ../ip/pdet.spice
.include pdet_port.spice
.param vdd=1.2
.param w = {2*3.14159265358979*4.4e9}
.param lo = {pow(10, -1/20)}
.param hi = {pow(10, 1/20)}
.param cload = 30f

* ---- tone amplitude, relative to -45 dBm
vam am 0 pwl(0 {lo} 60n {lo} 61n {hi} 130n {hi} 131n {lo})
ven en_s 0 {vdd}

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
cln outn 0 {cload}
vddo vddo 0 {vdd}
vino ino 0 dc {d2dc_full} ac 1
xo ino outo vddo 0 0 pdet

.control
ac lin 1 4.4e9 4.4e9
let a = 1e15 * imag(-i(vinn)) / (2*pi*4.4e9)
set cin_on = "$&a"
let a = 1e15 * imag(-i(vino)) / (2*pi*4.4e9)
set cin_off = "$&a"
noise v(outn) vinn dec 10 1e5 1e10
setplot noise2
let a = 1e3 * onoise_total
set noise_mv = "$&a"
setplot ac1
save v(outf) v(outl) i(vddf) i(vddo)
tran 2p 200n 0 5p
meas tran ion avg i(vddf) from=110n to=130n
meas tran ioff avg i(vddo) from=110n to=130n
let i_on_ua = -1e6 * ion
let i_off_na = -1e9 * ioff
echo "cin_on_ff = $cin_on"
echo "cin_off_ff = $cin_off"
echo "noise_mv = $noise_mv"
let cin_delta_ff = abs($cin_on - $cin_off)
print cin_delta_ff i_on_ua i_off_na
set wr_singlescale
set wr_vecnames
wrdata pdet.txt v(outf) v(outl)
.endc
