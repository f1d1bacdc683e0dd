# Review table

Each finding of the design review of the plan (R1 to R11) and of the second review (cases 1 and 2, in
`doc/design_review.rst`), the test or run that covers it, and its status. Figures are from the schematic
(no layout is drawn yet), from the run named in the last column's source: `signoff run signoff/lna.toml`
of commit a46f758 (before the bench clean-up, which left every figure at tt unchanged), and `signoff sim signoff/lna.toml op` where named.

| # | Finding | Covered by | Status |
|---|---|---|---|
| R1 | mirror current written in units, readable as 3 uA | `op` bench prints istack_ma and istack_listen_ma at every corner; biasdist feeds the M1 mirror diode a stated current | met: istack_ma 6.86 mA at tt, listen 0.37 of full (signoff sim op --corner tt) |
| R2 | the shared node set by the constant-gm current; vg2 above the supply at ss_hot | vg2 = 0.9 vdd from an rppd divider (ip/biasdist.spice); `op` bench rows headroom_m1 (M1 Vds >= 0.2 V) and headroom_m2 (M2 Vds >= 0.4 V), both ranges, every corner | met: M1 Vds at least 0.264 V (ss_hot), M2 Vds at least 0.677 V (ff_hot) |
| R3 | a temp=16.85 source gives 317 K of noise | source and load noisy=0 in bench/nf.sp, F = 1 + inoise^2 / (4 k 290 K 50 ohm) in tools/noise.tcl; test: the resistive attenuator at 85 C (tests/noise.test) | met: NF at most 3.87 dB (ss_hot); the attenuator test reads F = 4.705 against 4.705 |
| R4 | bias devices picked by name read 0.00 dB on a flat netlist | tools/devsel.tcl picks by nets and fails on an empty set or a count unlike the schematic's; tests on a schematic-style and a flat netlist and a renamed one (tests/devsel.test) | met: bias_share_db at most 0.0105 dB (ff_hot) |
| R5 | Rb1 of 20 kOhm uses up the bias-noise row | Rb1 about 105 kOhm (ip/lna_core.spice); row bias_noise at every corner | met, as R4 |
| R6 | start-up judged against its own final value; re-enable never run | bench/startup.sp: both enables judged, 100 % when the final current is under half the operating-point current; rows startup and startup_mismatch (16 samples) | met: err_pct at most 0.67 % (ss_cold), at most 0.149 % over 16 samples at tt; the planted fault no_startup fails the row |
| R7 | cascaded poles and slewing at start-up | one dominant pole Rb1 (Cblk + Ct) = 0.24 us; other RCs under 0.05 us (sizes in ip/biasdist.spice, ip/lna_core.spice); row startup at ss_cold | met, as R6 |
| R8 | K and Delta cannot see an internal loop | de-Q resistors across the d1 and d2 tanks; bench/kick.sp (input and supply step, both ranges, four extreme code pairs) judged by tools/kick.tcl; rows kick_rising and kick_decay; function prints idle_pp_mv | met: rising_steps 0 and decay 1 (settled under the floor) at every corner; the finding's own signal reads decay 2.72 with 25 rising steps in tests/kick.test |
| R9 | the trim rule ignored stability and treated listen like full | the trim search is not built yet (signoff/pending: trim_search); its choice rule and its tests come with it | not yet built |
| R10 | trim codes chosen on the schematic, judged on the extraction | trim through signoff on whatever netlist is simulated, and [[rebuilt]]: come with the trim search and the layout | not yet built |
| R11 | the listen gain had no margin | sp_full and sp_listen at every corner | met: listen S21 at least 10.8 dB (ss_cold); full S21 at least 17.4 dB (ss_hot) |
| case 1 | bank_mid beside the bypass cannot re-centre the interstage gain | bank_mid moved to d1 and widened to +-20 %; row mid_bank_centres at every corner | met: mid_edge_drop_db at least 0.221 dB (ff_hot) |
| case 2 | the kick bench can report decay while an internal mode grows | tools/kick.tcl windows after the ringing, must fall to the floor; tests/kick.test from the finding's numbers; rows kick_rising, kick_decay | met: rising_steps 0 and decay 1 (settled under the floor) at every corner; the finding's own signal reads decay 2.72 with 25 rising steps in tests/kick.test |
