# Review table

Each finding of the design review of the plan (R1 to R11), of the second review (cases 1 and 2, in
`doc/design_review.rst`), of the review of the first circuit (L1 to L6) and of the review of the plan for
the drawn core and the model (N1 to N5), of the review of the drawn core (D1 to D7) and of the review of the plan
for the robust core and the start-up search (S1 to S5), of the search's documents (S6),
the test or run that covers it, and its status. Rows R1 to R11 and
cases 1 and 2 were first closed on the schematic (`signoff run signoff/lna.toml` at commit a46f758); their
status figures below are now from the **extracted layout**, in the CI run on a clean clone named in the
README's results table (the same run gives every figure of that table), unless the row says otherwise.

| # | Finding | Covered by | Status |
|---|---|---|---|
| R1 | mirror current written in units, readable as 3 uA | `op` bench prints istack_ma and istack_listen_ma at every corner; biasdist feeds the M1 mirror diode a stated current | met: istack_ma 6.81 mA at tt, listen 0.370 of full |
| R2 | the shared node set by the constant-gm current; vg2 above the supply at ss_hot | vg2 = 0.9 vdd from an rppd divider (ip/biasdist.spice); `op` bench rows headroom_m1 (M1 Vds >= 0.2 V) and headroom_m2 (M2 Vds >= 0.4 V), both ranges, every corner | met: M1 Vds at least 0.263 V (ss_hot), M2 Vds at least 0.677 V (ff_hot) |
| R3 | a temp=16.85 source gives 317 K of noise | source and load noisy=0 in bench/nf.sp, F = 1 + inoise^2 / (4 k 290 K 50 ohm) in tools/noise.tcl; test: the resistive attenuator at 85 C (tests/noise.test) | met: NF at most 2.90 dB (ss_hot); the attenuator test reads F = 4.705 against 4.705 |
| R4 | bias devices picked by name read 0.00 dB on a flat netlist | tools/devsel.tcl picks by nets and fails on an empty set or a count unlike the schematic's; tests on a schematic-style and a flat netlist and a renamed one (tests/devsel.test) | met: bias_share_db at most 0.0146 dB (ff_hot) |
| R5 | Rb1 of 20 kOhm uses up the bias-noise row | Rb1 about 105 kOhm (ip/lna_core.spice); row bias_noise at every corner | met, as R4 |
| R6 | start-up judged against its own final value; re-enable never run | bench/startup.sp: both enables judged, 100 % when the final current is under half the operating-point current; rows startup and startup_mismatch (16 samples) | met: err_pct at most 0.759 % (ss_cold), at most 0.172 % over 16 samples at tt; the planted fault no_startup fails the row |
| R7 | cascaded poles and slewing at start-up | one dominant pole Rb1 (Cblk + Ct) = 0.24 us; other RCs under 0.05 us (sizes in ip/biasdist.spice, ip/lna_core.spice); row startup at ss_cold | met, as R6 |
| R8 | K and Delta cannot see an internal loop | de-Q resistors across the d1 and d2 tanks; bench/kick.sp (input and supply step, both ranges, four extreme code pairs) judged by tools/kick.tcl; rows kick_rising and kick_decay; function prints idle_pp_mv | met: rising_steps 0 and decay 1 (settled under the floor) at every corner; the finding's own signal reads decay 2.72 with 25 rising steps in tests/kick.test |
| R9 | the trim rule ignored stability and treated listen like full | the trim bench (tools/trim.tcl) and its rule (tools/trimchoice.tcl): a pair counts only with K >= 1.2 and Delta < 1 over 0.1-22.4 GHz; full range by S11 <= -10 dB, else -8 dB, else a recorded miss; listen by the highest S21; tests/trim.test (each branch, both orders, a pair failing on Delta alone, a truncated and a garbled sweep) | met: every corner and range chose a stable pair, full range by the -10 dB branch (trim/table.csv) |
| R10 | trim codes chosen on the schematic, judged on the extraction | the trim bench simulates $SIGNOFF_NETLIST, the extraction of the drawn core; `make trim` at every corner before signoff in CI, `[[rebuilt]]` on trim/codes.spice | met: trim/table.csv says "netlist: lna_core extracted"; rebuilt passes in CI |
| R11 | the listen gain had no margin | sp_full and sp_listen at every corner | met: listen S21 at least 14.04 dB (ss_cold); full S21 at least 18.81 dB (ss_hot) |
| case 1 | bank_mid beside the bypass cannot re-centre the interstage gain | bank_mid moved to d1 and widened to +-20 %; row mid_bank_centres at every corner | met: mid_edge_drop_db at least 0.306 dB (ff_hot); 0.245 dB at the worst of the eight crossings (doc/crossings.md, run G) |
| case 2 | the kick bench can report decay while an internal mode grows | tools/kick.tcl windows after the ringing, must fall to the floor; tests/kick.test from the finding's numbers; rows kick_rising, kick_decay | met: rising_steps 0 and decay 1 (settled under the floor) at every corner; the finding's own signal reads decay 2.72 with 25 rising steps in tests/kick.test |
| L1 | the plan's filter Delta <= 0.9 refuses every pair (Delta 0.995-0.997 at 0.1 GHz) | filter K >= 1.2 and Delta < 1 (tools/trimchoice.tcl); test trim-delta-only in tests/trim.test; the table's stable_pairs column | met: 64 of 64 pairs stable at every corner, both ranges (trim/table.csv, Rg 10 ohm and Rg2 20 ohm) |
| L2 | every corner used the codes picked at tt | `make trim` at every corner on the netlist under test; trim/ committed by `make trim-save`; `[[rebuilt]]` | met: five corners, both ranges, on the extraction; a stale trim/codes.spice fails rebuilt |
| L3 | what the trim buys is not shown | trim/table.csv lists the fixed pair (3,3) beside the chosen one, corner by corner and range by range; doc/datasheet.md (make datasheet) shows both and their difference | met: the trim buys 0.48 to 0.83 dB of S21 in the full range and 0.54 to 0.74 dB in listen; S11 at the chosen pair is within -0.15 to +3.17 dB of the fixed pair's, -11.25 dB or lower (trim/table.csv, extraction) |
| L4 | the stack current spans 4.5 to 11.7 mA; only typical power is bounded | op and power benches at every corner (op.istack_ma); doc/datasheet.md tabulates supply current and power per corner and range | reported: full-range supply current 4.45 mA (ss_cold) to 11.56 mA (ff_hot), listen 0.364 to 0.388 of full, in the datasheet from the CI run at 7c5f149 |
| L5 | two document folders | one folder, doc/ | met |
| L6 | CI time on two cores never taken | `.ci/run` under `taskset -c 0,1` on a clean clone with an empty HOME | taken: see the README (Commands) |
| N1 | circuit faults stop reaching the simulation once the core is drawn | no_startup patches ip/biasgen.spice and layout/biasgen.py (drawn by layout/lna_core.py) with build = "make layout"; the startup bench ends at 9 us on a stuck first enable (the faulted extraction hung at the re-enable edge, doc/failures.md) | met: the faults check of the CI run at 1be8a96 passed (no_startup fails the startup row on the extraction, 88 s) |
| N2 | `[[rebuilt]]` would compare the trim files with themselves | `make trim` writes build/trim/, `make trim-save` copies to trim/, rebuilt compares codes.spice only (codes, no figures) | met: rebuilt passes in CI |
| N3 | the model fault could not be caught | the model prints bank_gs's span of Ct = Cgs1 + Cex + bank_gs (codes 0 to 7); project row bank_gs_span (at least +-12 %); fault bank_gs_small_units (units at half their side, a quarter of their area, in ip/capbank_gs.spice and layout/capbank.py, build = "make layout"): the transistors' S21 and S11 keep their margins under it | met: span 27.4 to 30.5 % on the extraction; the fault gives 10.4 to 11.6 % (measured at 9e74c6e) and is caught in the CI run (faults: 2 of 2) |
| N4 | device probes do not exist on the extracted core | the command bench model (tools/model.tcl): the core's 8-port S-matrix at 4.4 GHz between the named nets rfg g1 s1 d1 sh g2 d2 rfout (g1, g2 reached as xcore.g1, xcore.g2), de-embedded by the model into each stage's Y-parameters and the tanks' admittances | met: model_s21 at most 0.0061 dB at the five corners on the extraction (the model adds vss_in's wires to Ls, which the block fixture leaves out) |
| N5 | the trim search could dominate CI | 4.4 GHz points for all 64 pairs, 20 points a decade for stability, NF at two pairs; each pair's plots freed; timed at one corner on the extraction (2 min 25 s, tt, one thread) and run once in CI (make trim, then signoff, which skips the trim bench) | met; the whole CI time is in the README |
| D1 | the RF figures rested on one model view of the RF transistors | command bench merged (tools/merged.tcl, tools/merge.tcl; tests/merged.test): the extraction's fingers merged into one device a MOS, its own trim; rows merged_s21, merged_nf, merged_s11, merged_s21_listen, merged_k, merged_delta at every corner; the split as a 'tool:' line in signoff/pending | met in both views: merged S21 at least 17.56 dB, NF at most 3.96 dB (ss_hot), S11 at most -12.99 dB, listen S21 at least 12.68 dB, K in the package at least 1.548; per-finger NF at most 2.90 dB |
| D2 | the core relied on an ideal supply and ground | 23.1 pF of cap_cmim decoupling at Lout's landing (ip/lna_core.spice, layout/lna_core.py); bench package (bench/package.sp, bench/package.spice) with rows package_s21, package_s11, package_k, package_delta; vss_in with its own wires | met: in the package S21 at least 19.21 dB, S11 at most -11.02 dB, K at least 1.307, Delta at most 0.9973 at every corner; vss on eight wires (two left K at -0.3 to 0.2, doc/failures.md) |
| D3 | M1's risers exceeded the kit's current density | layout/lna_core.py rates the 458 stack-path shapes at 1.25 times the ff_hot stack current with the technology LEF's densities and stops its build on a shortfall; tests/layout_density.test with the deliberate test bug tests/cases/narrow_m1_riser.patch | met: least margin 1.15 times (the s1 pin); the patched copy fails naming the narrowed riser (make tests, 6 cases) |
| D4 | bank_gs moves neither gain nor match much; bank_mid sets both | the trim rule and datasheet: each bank's effect per corner from the trim bench's pairs; bank_gs judged in the merged view too | reported: S21 falls by 1.05 to 1.61 dB from cin 0 to 7 at every corner; cmid sets the gain peak and the match (doc/datasheet.md); cin 0 in both views |
| D5 | the mirror diode was drawn beside M1, not inside its array | md between M1's two halves of 12 fingers with a dummy each side (layout/lna_core.py, ip/biasdist.spice); LVS; op bench | met: LVS match; stack current the same before and after (6.7293 mA tt, doc/failures.md), as the kit's model must give it |
| D6 | bank_mid spanned too little for the corner crossings | bank_mid's units 10 x 8 um (ip/capbank_mid.spice, layout/capbank.py); row bank_mid_span (the model's span_mid_pct, at least 12 %); crossings run G | met: span 13.3 to 21.6 %; mid_bank_centres 0.451 dB at ss, 1.08 V, 85 C, low capacitors (was 0.065 dB) and at least 0.245 dB at the eight crossings (doc/crossings.md) |
| D7 | CI took 68 minutes on two cores | kick and function cut (each deck says what and why); make trim and make sweep take -j from nproc; `.ci/run` under taskset -c 0,1 | 45 min met once, missed once: 2852 s (47.5 min) at 7c5f149, 2457 s (41.0 min) at 6dc3066, the same design (the machine's speed); the specification's 30 min aim missed; kick and function at most 127 s a corner; ci_time in signoff/pending |
| S1 | both views cannot pass while the 40 ohm Rg is the only stabiliser | the mode found (least K at 5.0 GHz, listen, cin 0, cmid 0, damped by a resistor at g2 alone); three attempts in doc/failures.md with both views' figures; Rg2 20 ohm at M2's gate, Rg 10 ohm; the README's NF budget with lines for Rg, Rg2 and each view's gate resistance | met: every RF row in both views at every corner (README results); K at least 2.34 per-finger, 1.55 merged in the package |
| S2 | decoupling vdd leaves the shared ground that oscillated | vss_in, the input loop's return, on two wires of its own in every bench and counted into Ls (ip/lna.spice, bench/bondwire.spice); the core's vss on its own wires; bench package; the merged bench's K sweep in the package | met: K at least 1.307 in the package (per-finger) and 1.548 (merged); vss_in is a pin of the top, not of the core (two grounds that tap the substrate are one net to the extraction; README, Layout) |
| S3 | the search spent its 40 us on a pass whose answer is known | rtl/lna_cal.sv: cin climbs from 0 and stops at its first loss, cmid again only if cin moved; one wait counter, each wait a counted number of clocks; the search record in the model bench (tools/search.tcl, model/search_run.sv: rows search_shortfall, search_s11, search_time); the logic bench counts each search's clocks | met on the model: 8.30 us for both ranges at tt (cin never moves at any corner), shortfall 0 dB and S11 -16.47 dB at the found full pair (signoff sim model at tt, 234b6af); every corner in the CI run named in the README |
| S4 | mode changes around the search were neither waited for nor tested | waits after en (W_EN 250 clocks) and a range change (W_RANGE 200), after a cin step (W_CIN 100) and a cmid step (W_CMID 5), each from the settle bench (bench/settle.sp, tools/post_settle.tcl: g1 within 1 mV, d1 within 2 mV, the stack within 0.5 %, plus the detector's 30 ns; row settle_share); lna_cal takes listen in and drives the range out, keeps both ranges' codes across en, clears them on reset or a new cal; the logic bench (bench/lna_cal_tb.sv: listen and en changes, restart, reset with unknown inputs) | met: settle on the extraction en 2.17 us (ss_cold), range 1.72 us (ss_hot), cin 0.78 us, cmid 44 ns (59b9982, every corner); logic 0 failures, 0 unknowns (234b6af) |
| S5 | the new benches did not fit CI | each bench costed in simulated ns first; merged about 41 s a corner, package about 21 s; kick and function cut; the detector on the whole LNA at tt alone (pdet_lna, 150 ns), alone at every corner from d2's source (pdet); the loop at tt alone with one win and one loss (200 ns); the full quick mode a make target (make quick, doc/quick_mode.md); the search record inside the model bench | the whole CI time is in the README (Commands) and in signoff/pending (ci_time) |
| S6 | the search's documents overstated it: a noiseless detector's record; W_DET and W_CIN as covering every first compare | README (waits, rows), datasheet's Search record, settle_share's description | open: search_detector_noise, search_det_startup, search_cin_reset in signoff/pending |
