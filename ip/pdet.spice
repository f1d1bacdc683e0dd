* pdet: tone power detector at d2 for the start-up search; out rises with power
.subckt pdet in out vdd vss det_en

* ---- enable: two inverters; off, the device that blocks vdd is the least leaky kind at ff_hot (one device at
* 1.32 V, operating point: nmos at l = 0.13u 1.9 nA/um, at 1u 12 nA/um; pmos at 0.13u 4.3 nA/um, at 0.5u 0.33)
xmi1p enb det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi1n enb det_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ off at det_en = 0
xmi2p en  enb    vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1    $ off at det_en = 0
xmi2n en  enb    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- constant-gm reference in weak inversion: iref = n ut ln(4) / rs, so every stage's gm r is flat
xmn1  ng ng vss vss sg13_lv_nmos w=4u l=1u ng=1        $ diode, one unit
xmn2a pg ng nr  vss sg13_lv_nmos w=4u l=1u ng=1        $ k = 4: four separate units
xmn2b pg ng nr  vss sg13_lv_nmos w=4u l=1u ng=1
xmn2c pg ng nr  vss sg13_lv_nmos w=4u l=1u ng=1
xmn2d pg ng nr  vss sg13_lv_nmos w=4u l=1u ng=1
xrs   nr nf vss rppd w=0.5u l=32u b=0                  $ rs about 17 kOhm: iref about 3 uA
xmnf  nf en vss vss sg13_lv_nmos w=2u l=0.13u ng=1     $ footer, off at det_en = 0
xmp1  pg pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1        $ pmos unit 2u x 1u: iref
xmp2  ng pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* start-up: ng low leaves msd off, msu lifts x and msk pulls pg down; live, msd (two units of mn1, about
* 2 iref) holds x near vss against msu (under 1 uA)
xmsu  x  enb vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
xmsd  x  ng  vss vss sg13_lv_nmos w=8u l=1u ng=2
xmsk  pg x   ng  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* power-down: pg to vdd, ng and x to vss
xmpo  pg en  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmno  ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmxo  x  enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- detector pair: pmos in weak inversion, tone on one gate through cdet, gates biased at ng
xcdet in g cap_cmim w=4.2u l=4.2u                      $ Cdet 27 fF
xrb   g  ng vss rppd w=0.5u l=20u b=0                  $ 10.5 kOhm
xrbr  gr ng vss rppd w=0.5u l=20u b=0
xmt1a s pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1         $ tail 2 iref
xmt1b s pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmdet dd g s s sg13_lv_pmos w=10u l=0.2u ng=2          $ detector
xmrep dr gr s s sg13_lv_pmos w=10u l=0.2u ng=2         $ replica: same device, no tone
xcs   s vdd cap_cmim w=10u l=10u                       $ source held at 4.4 GHz
xml1d dd cm1 vss vss sg13_lv_nmos w=1u l=1u ng=1       $ loads, gates at the drains' mean
xml1r dr cm1 vss vss sg13_lv_nmos w=1u l=1u ng=1
xr1d  dd cm1 vss rppd w=0.5u l=180u b=0                $ r1 about 94 kOhm a side
xr1r  dr cm1 vss rppd w=0.5u l=180u b=0

* ---- second stage: the same form
xmt2a t2 pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1        $ tail 2 iref
xmt2b t2 pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmq2d ed dr t2 t2 sg13_lv_pmos w=4u l=0.25u ng=1
xmq2r er dd t2 t2 sg13_lv_pmos w=4u l=0.25u ng=1
xml2d ed cm2 vss vss sg13_lv_nmos w=1u l=1u ng=1
xml2r er cm2 vss vss sg13_lv_nmos w=1u l=1u ng=1
xr2d  ed cm2 vss rppd w=0.5u l=180u b=0
xr2r  er cm2 vss rppd w=0.5u l=180u b=0

* ---- third stage: pmos pair into an nmos mirror, gain gm3 r3 / 2, out at the mirror's level
xmt3a t3 pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1        $ tail 4 iref
xmt3b t3 pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmt3c t3 pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmt3d t3 pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmq3d n3  ed t3 t3 sg13_lv_pmos w=4u l=0.25u ng=1
xmq3r out er t3 t3 sg13_lv_pmos w=4u l=0.25u ng=1
xmn3d n3  n3 vss vss sg13_lv_nmos w=8u l=1u ng=2       $ mirror, weak inversion: out rests low, in cmpaz's input range
xmn3r out n3 vss vss sg13_lv_nmos w=8u l=1u ng=2
xr3   out n3 vss rppd w=0.5u l=180u b=0

* ---- off: the loads' common modes, which only the bias defines, clamped to vss (an operating point needs no
* gmin stepping); the reference's resistor stays free, since nr at vss would leak 0.2 uA through mn2 at ff_hot
xkc1  cm1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkc2  cm2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- wire loads (estimated, not drawn)
xwin  in  vss cparasitic c=5f                          $ d2 to Cdet, about 40 um
xwg   g   vss cparasitic c=2f
xwo   out vss cparasitic c=5f                          $ to cmpaz
.ends pdet
