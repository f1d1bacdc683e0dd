* pdet: tone power detector at d2 for the start-up search; out rises with power
* PMOS pair in weak inversion, one gate fed from d2 through Cdet, both gates held at vss; a gain stage turns the pair's current difference into out.
.include ctl_inv.spice
.subckt pdet in out vdd vss det_en

* ---- enable ---------------------------------------------------------------------------------------
xi1 enb det_en vdd vss ctl_inv
xi2 en  enb    vdd vss ctl_inv

* ---- bias: ib = (vdd - vsg) / rbias into the pmos diode --------------------------------------------
xmpb  pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=4        $ reference diode, 4 units of 1u x 1u (about 2 uA a unit)
xrbias pb nb vss rppd w=0.5u l=160u b=0                $ about 85 kOhm: ib about 8 uA at tt
xmnsw nb en vss vss sg13_lv_nmos w=1u l=0.5u ng=1      $ bias off at det_en = 0
xmpu  pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ holds every pmos mirror off at det_en = 0
xcpb  pb vdd cap_cmim w=6u l=6u                        $ quiet mirror gate (54 fF)

* ---- detector pair ---------------------------------------------------------------------------------
* the gates sit at vss on and off, so Cdet's charge and the gate's bias do not move with det_en
xcdet in g cap_cmim w=4.2u l=4.2u                      $ Cdet 27 fF (30 fF at wcs, the budget)
xrb   g vss vss rppd w=0.5u l=20u b=0                  $ 10.5 kOhm: 13 nV/rtHz at the gate, 4 % of the tone lost
xmt1  s pb vdd vdd sg13_lv_pmos w=3u l=1u ng=3         $ tail 6 uA, 3 uA a side: weak inversion
xmdet dd g s s sg13_lv_pmos w=10u l=0.2u ng=2        $ detector: Cg about 15 fF against Cdet; l=0.2u matches better than 0.13u for the same ratio of swing
xmrep dr vss s s sg13_lv_pmos w=10u l=0.2u ng=2      $ replica: same device, no tone
xcs   s vdd cap_cmim w=10u l=10u                       $ source held at 4.4 GHz (150 fF)
xrld  dd vss vss rppd w=0.5u l=80u b=0                 $ loads 42 kOhm: 0.13 V drop
xrlr  dr vss vss rppd w=0.5u l=80u b=0
xcdd  dd vss cap_cmim w=5u l=5u                        $ 38 fF: tone ripple at dd under 0.5 mV, 1.6 ns
xcdr  dr vss cap_cmim w=5u l=5u

* ---- gain stage: pmos pair into an nmos mirror, gain set by ro ---------------------------------------
xmt2  t pb vdd vdd sg13_lv_pmos w=10u l=1u ng=10       $ tail 20 uA
xmq1  n1 dd t t sg13_lv_pmos w=8u l=0.5u ng=2          $ 10 uA a side; 4 um2 for matching
xmq2  o1 dr t t sg13_lv_pmos w=8u l=0.5u ng=2
xmn1  n1 n1 vss vss sg13_lv_nmos w=4u l=1u ng=2        $ mirror
xmn2  o1 n1 vss vss sg13_lv_nmos w=4u l=1u ng=2
xro   o1 n1 vss rppd w=0.5u l=95u b=0                  $ 50 kOhm: sets the gain and out's level (n1's when balanced)

* ---- output filter ---------------------------------------------------------------------------------
xrf   o1 out vss rppd w=0.5u l=20u b=0                 $ 10.5 kOhm
xcf   out vss cap_cmim w=8u l=8u                       $ 96 fF: 1 ns with rf

* ---- wire loads (estimated, not drawn) -------------------------------------------------------------
xwin  in  vss cparasitic c=5f                          $ d2 to Cdet, about 40 um
xwg   g   vss cparasitic c=2f
xwo   out vss cparasitic c=5f                          $ to cmpaz
.ends pdet
