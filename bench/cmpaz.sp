Provant cmpaz alone: wrong decisions for +-0.15 mV steps at once and after a 1.6 us hold, with noise; currents
* in is the detector's output as a Thevenin source: the rest level vlev (pdet's out, bench pdet on the schematic:
* 0.28 to 0.51 V from -46 to -44 dBm over the corners and ranges), 41 kOhm (its output resistance at tt,
* schematic) and 30 fF. Four tests on a 10 ns clock (az 2 clocks, cmp_clk 1 clock; pins through 1 kOhm, 1 ns
* edges): a step of +dv, then -dv, 5 ns after az falls, compared 60 ns after az falls (a cmid wait) and then
* 1.6 us after it (the longest gap); in returns to vlev 5 ns after each compare. dv = 0.05 dB at 3 mV/dB.
* Noise: the comparator's own noise referred to in, from .noise on a second copy held in az (xq, stage 1's
* gates tied to their bias through 10 MOhm), as white noise at in: a pwl of gaussian values (sgauss, seeded
* by the run's seed) every ts = 0.5 ns, sigma = e_n / sqrt(2 ts), e_n the input-referred density at 10 MHz, from
* 40 ns before each end of az and each compare to 10 ns after it (zero elsewhere, where no decision is made).
* The detector's own noise at out (bench pdet's noise_mv) is not in this bench.
* (trrandom broke the transient after a .noise analysis in the same run: timestep too small at the first edge.)
* tools/post_cmpaz.tcl reads out 6 ns after each cmp_clk rise starts (5 ns after its edge) and as it falls.
.include ../ip/cmpaz.spice
.param vdd=1.2
.param vlev = 0.40
.param dv = 0.15m

* ---- schedule (ns): cmp_clk high 0-5 (a defined start: tracking, stage inputs held); az 40-60, 170-190, 300-320,
* 1970-1990; cmp_clk 120-130, 250-260, 1920-1930, 3590-3600
vaz azs 0 pwl(0 0 40n 0 41n {vdd} 60n {vdd} 61n 0 170n 0 171n {vdd} 190n {vdd} 191n 0
+ 300n 0 301n {vdd} 320n {vdd} 321n 0 1970n 0 1971n {vdd} 1990n {vdd} 1991n 0)
vck cks 0 pwl(0 {vdd} 5n {vdd} 6n 0 120n 0 121n {vdd} 130n {vdd} 131n 0 250n 0 251n {vdd} 260n {vdd} 261n 0
+ 1920n 0 1921n {vdd} 1930n {vdd} 1931n 0 3590n 0 3591n {vdd} 3600n {vdd} 3601n 0)
vst st 0 pwl(0 0 65n 0 66n {dv} 135n {dv} 136n 0 195n 0 196n {-dv} 265n {-dv} 266n 0
+ 325n 0 326n {dv} 1935n {dv} 1936n 0 1995n 0 1996n {-dv} 3605n {-dv} 3606n 0)
vnz nz 0 pwl(0 0 1n 0)

* ---- the comparator under test
vdd vdd 0 {vdd}
ven en 0 {vdd}
rez en enp 1k
raz azs azp 1k
rck cks ckp 1k
bsrc src 0 v = {vlev} + v(st) + v(nz)
rsrc src in 41k
csrc in 0 30f
xd in out vdd 0 enp azp ckp cmpaz
cout out 0 10f

* ---- off: det_en falls at 10 ns (the on state gives every node a level first)
vddo vddo 0 {vdd}
veo eo 0 pwl(0 {vdd} 10n {vdd} 11n 0)
reo eo eop 1k
xo ino outo vddo 0 eop azp ckp cmpaz
vino ino 0 {vlev}

* ---- noise copy: held in az
vddq vddq 0 {vdd}
vinq inq 0 dc {vlev} ac 1
xq inq outq vddq 0 vddq vddq 0 cmpaz
* in az both of stage 1's gates float: 10 MOhm to the bias gives them their level (corner 0.1 MHz against cin)
rvra xq.g1a xq.vc 10meg
rvrb xq.g1b xq.vc 10meg

.control
noise v(xq.o1a, xq.o1b) vinq dec 10 1e6 1e8
setplot noise1
let en10 = inoise_spectrum[10]
let f10 = frequency[10]
let sig = en10 / sqrt(2 * 0.5e-9)
let en_nv = 1e9 * en10
let sig_uv = 1e6 * sig
print f10 en_nv sig_uv
setplot const
* noise where it moves a decision: the 40 ns before each az and compare ends, and 10 ns after
let wa = vector(8)
let wa[0] = 20e-9
let wa[1] = 80e-9
let wa[2] = 150e-9
let wa[3] = 210e-9
let wa[4] = 280e-9
let wa[5] = 1880e-9
let wa[6] = 1950e-9
let wa[7] = 3550e-9
let pn = vector(8 * 2 * 102)
let j = 0
let w = 0
while w < 8
  let k = 0
  while k < 102
    let pn[j] = wa[w] + k * 0.5e-9
    let pn[j + 1] = noise1.sig * sgauss(0)
    if k = 0
      let pn[j + 1] = 0
    end
    if k = 101
      let pn[j + 1] = 0
    end
    let j = j + 2
    let k = k + 1
  end
  let w = w + 1
end
alter @vnz[pwl] = pn
save v(out) i(vdd) i(vddo)
set wr_singlescale
set wr_vecnames
tran 2n 3620n
meas tran ion avg i(vdd) from=400n to=1800n
meas tran ioff avg i(vddo) from=400n to=1800n
let i_on_ua = -1e6 * ion
let i_off_na = -1e9 * ioff
print i_on_ua i_off_na
wrdata cmpaz.txt v(out)
.endc
