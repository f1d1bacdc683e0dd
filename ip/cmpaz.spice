* cmpaz: auto-zeroed comparator of the detector's output; out = 1 when in is higher than at az
* in reaches stage 1's gate through cin, and both gates sit at vc while trk is high; from az rising they float, so
* stage 1 sees in's change since then at vc whatever in's level (0.2-1 V over tone and corner); their kT/C and
* charge are frozen before the offsets are stored, so they cancel. Three preamplifier stages, each stage's offset
* stored on the next coupling capacitors (stage 3's on the latch's) while az is high (released in order: stage
* 2's inputs at az falling, stage 3's and the latch's 2 ns later); a pmos-input strongarm latch clocked by
* cmp_clk into a nor latch.
.subckt cmpaz in out vdd vss det_en az cmp_clk

* ---- enable: two inverters; off, the device that blocks vdd is the least leaky kind at ff_hot
xmi1p enb det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi1n enb det_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2p en  enb    vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xmi2n en  enb    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- constant-gm reference in weak inversion (as in pdet): iref about 3 uA
xmn1  ng ng vss vss sg13_lv_nmos w=4u l=1u ng=1
xmn2a pg ng nr  vss sg13_lv_nmos w=4u l=1u ng=1
xmn2b pg ng nr  vss sg13_lv_nmos w=4u l=1u ng=1
xmn2c pg ng nr  vss sg13_lv_nmos w=4u l=1u ng=1
xmn2d pg ng nr  vss sg13_lv_nmos w=4u l=1u ng=1
xrs   nr nf vss rppd w=0.5u l=32u b=0
xmnf  nf en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp1  pg pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmp2  ng pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmsu  x  enb vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
xmsd  x  ng  vss vss sg13_lv_nmos w=8u l=1u ng=2
xmsk  pg x   ng  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpo  pg en  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmno  ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmxo  x  enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* common level of the stored stage inputs: a diode at iref
xmpv  vc pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmnv  vc vc vss vss sg13_lv_nmos w=4u l=1u ng=1
xcvc  vc vss cap_cmim w=10u l=10u                      $ 150 fF: the switches' charge barely moves it
* off (det_en = 0) the logic's supply is cut, so every node that its switches hold is clamped to vss: a
* node left on leakage alone gives no operating point without gmin stepping (ss_cold, whole LNA); pairs match
xkvc  vc  enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkg1a g1a enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkg1b g1b enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkc2a c2a enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkc2b c2b enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkc3a c3a enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkc3b c3b enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkla  la  enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xklb  lb  enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- header: the logic and the latch run from vdl, cut off at det_en = 0 (their off devices would leak
* some 20 nA at ff_hot); cdl carries the latch's charge
xmhd  vdl enb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xcdl  vdl vss cap_cmim w=20u l=20u                     $ 600 fF
* off, vdl, the switches' gates (trk, a2, a3) and in clamped to vss as well, and the bias's own nodes below:
* with them the operating point needs no gmin stepping
xkdl  vdl enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xktr  trk enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xka2  a2  enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xka3  a3  enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkin  in  enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ and in, which only cin meets: pdet's out is off too
* and the loads' common modes, which only the bias defines (not the reference's resistor: nr at vss would leak
* 0.2 uA through mn2 at ff_hot)
xkc2m c2m enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkc3m c3m enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xks1  s1  enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ and stage 1's tail (its pair's gates are at vss too)

* ---- timing: hold (set by az, cleared by cmp_clk or det_en low), trk = tracking; the stage inputs are held at vc
* while az or trk is high (a2), stage 3's 2 ns longer (a3): azb = nor(az, trk)
xmb1p azt az vdl vdl sg13_lv_pmos w=2u l=0.13u ng=1
xmb1q azb trk azt vdl sg13_lv_pmos w=2u l=0.13u ng=1
xmb1n azb az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb1m azb trk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb2p a2 azb vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1
xmb2n a2 azb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmd1p d1 azb vdl vdl sg13_lv_pmos w=0.3u l=1u ng=1     $ slow inverter into cd: the delay
xmd1n d1 azb vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xcd   d1 vss cap_cmim w=4u l=4u
xmd2p d2 d1 vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1
xmd2n d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* a3 = nand(azb, d2): high while a2 or its delayed copy is high
xmo1a a3 azb vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1
xmo1b a3 d2  vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1
xmo1c a3 azb o3s vss sg13_lv_nmos w=1u l=0.13u ng=1
xmo1d o3s d2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* nor latch: hold = nor(cmp_clk, enb, trk), trk = nor(az, hold)
xmh1a h1 cmp_clk vdl vdl sg13_lv_pmos w=2u l=0.13u ng=1
xmh1b h2 enb h1 vdl sg13_lv_pmos w=2u l=0.13u ng=1
xmh1c hold trk h2 vdl sg13_lv_pmos w=2u l=0.13u ng=1
xmh1d hold cmp_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmh1e hold enb   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmh1f hold trk   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmh2a h3 az vdl vdl sg13_lv_pmos w=2u l=0.13u ng=1
xmh2b trk hold h3 vdl sg13_lv_pmos w=2u l=0.13u ng=1
xmh2c trk az   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmh2d trk hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- input: both of stage 1's gates held at vc while trk is high, floating from az rising to cmp_clk
xcin  in g1a cap_cmim w=10u l=10u                      $ cin 150 fF: 0.9 of in's change reaches g1a past m1a's gate
xcinb g1b vss cap_cmim w=10u l=10u                     $ the same on g1b, so the two gates hold alike
xsra  g1a trk vc vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ at vc (about 0.45 V) an nmos switch is on at every corner
xsrb  g1b trk vc vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsda  g1a hold g1a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ dummies, half the switch, take its charge back
xsdb  g1b hold g1b vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- stage 1: pmos pair (g1a, g1b) into resistors, gain gm r1 about 6
xmt1a s1 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1        $ tail 8 iref, for noise; 12 exceeded 100 uA at ff_hot
xmt1b s1 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmt1c s1 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmt1d s1 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmt1e s1 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmt1f s1 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmt1g s1 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmt1h s1 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xm1a  o1a g1a s1 s1 sg13_lv_pmos w=10u l=0.13u ng=2     $ weak inversion: gm/id high for noise; small gate for leakage
xm1b  o1b g1b s1 s1 sg13_lv_pmos w=10u l=0.13u ng=2
xr1a  o1a vss vss rppd w=0.5u l=37u b=0                $ r1 about 20 kOhm: 0.3 V
xr1b  o1b vss vss rppd w=0.5u l=37u b=0
xcl1a o1a vss cap_cmim w=8u l=8u                       $ 100 fF: stage 1's band, for noise
xcl1b o1b vss cap_cmim w=8u l=8u

* ---- stage 2: inputs c2a, c2b through c2, held at vc while a2 is high
xc2a  o1a c2a cap_cmim w=11.5u l=11.5u                 $ 200 fF
xc2b  o1b c2b cap_cmim w=11.5u l=11.5u
xs2a  c2a a2 vc vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ small against c2: their charges' mismatch is what stays
xs2b  c2b a2 vc vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmt2a s2 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1        $ tail 2 iref
xmt2b s2 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xm2a  o2a c2a s2 s2 sg13_lv_pmos w=4u l=0.5u ng=1       $ l = 0.5u for ro; a small gate against c2: their ratio is the stage's loss
xm2b  o2b c2b s2 s2 sg13_lv_pmos w=4u l=0.5u ng=1
xml2a o2a c2m vss vss sg13_lv_nmos w=1u l=2u ng=1
xml2b o2b c2m vss vss sg13_lv_nmos w=1u l=2u ng=1
xr2a  o2a c2m vss rppd w=0.5u l=285u b=0               $ about 150 kOhm a side
xr2b  o2b c2m vss rppd w=0.5u l=285u b=0

* ---- stage 3: inputs c3a, c3b through c3, held at vc while a3 is high
xc3a  o2a c3a cap_cmim w=11.5u l=11.5u                 $ 200 fF
xc3b  o2b c3b cap_cmim w=11.5u l=11.5u
xs3a  c3a a3 vc vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xs3b  c3b a3 vc vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmt3a s3 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmt3b s3 pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xm3a  o3a c3a s3 s3 sg13_lv_pmos w=4u l=0.5u ng=1
xm3b  o3b c3b s3 s3 sg13_lv_pmos w=4u l=0.5u ng=1
xml3a o3a c3m vss vss sg13_lv_nmos w=1u l=2u ng=1
xml3b o3b c3m vss vss sg13_lv_nmos w=1u l=2u ng=1
xr3a  o3a c3m vss rppd w=0.5u l=285u b=0
xr3b  o3b c3m vss rppd w=0.5u l=285u b=0

* ---- latch inputs la, lb through c4, held at vc while a3 is high: stage 3's own offset is stored too
xc4a  o3a la cap_cmim w=10u l=10u                      $ 150 fF
xc4b  o3b lb cap_cmim w=10u l=10u
xs4a  la a3 vc vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xs4b  lb a3 vc vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- latch: pmos-input strongarm, on while cmp_clk is high; qa rises when la is below lb
xmk1p ckb cmp_clk vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1
xmk1n ckb cmp_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmlt tl ckb vdl vdl sg13_lv_pmos w=4u l=0.13u ng=1
xmlia ya la tl vdl sg13_lv_pmos w=4u l=0.5u ng=1      $ 2 um2 for its offset; the cascodes keep xa, xb's swing off la, lb
xmlib yb lb tl vdl sg13_lv_pmos w=4u l=0.5u ng=1
xmlka xa vss ya vdl sg13_lv_pmos w=4u l=0.13u ng=1     $ cascodes, gates at vss
xmlkb xb vss yb vdl sg13_lv_pmos w=4u l=0.13u ng=1
xmlca qa qb xa vdl sg13_lv_pmos w=4u l=0.5u ng=1      $ cross pairs at 0.5u, for the latch's own offset (not stored)
xmlcb qb qa xb vdl sg13_lv_pmos w=4u l=0.5u ng=1
xmlna qa qb vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmlnb qb qa vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmlra qa ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmlrb qb ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmlxa xa ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmlxb xb ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* nor latch: q = nor(qb, qn, enb), qn = nor(qa, q); out = nor(qn, enb) from vdd, low at det_en = 0
xmq1a q1 qb vdl vdl sg13_lv_pmos w=2u l=0.13u ng=1
xmq1b q2 qn q1 vdl sg13_lv_pmos w=2u l=0.13u ng=1
xmq1c q  enb q2 vdl sg13_lv_pmos w=2u l=0.13u ng=1
xmq1d q  qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmq1e q  qn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmq1f q  enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmq2a q3 qa vdl vdl sg13_lv_pmos w=2u l=0.13u ng=1
xmq2b qn q  q3 vdl sg13_lv_pmos w=2u l=0.13u ng=1
xmq2c qn qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmq2d qn q  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmoa  o4  enb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1    $ off at det_en = 0
xmob  out qn  o4  vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmoc  out qn  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmod  out enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- wire loads (estimated, not drawn)
xwin  in  vss cparasitic c=5f
xwo   out vss cparasitic c=5f                          $ to lna_cal
.ends cmpaz
