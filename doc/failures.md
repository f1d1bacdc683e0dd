# Design failures

Each entry: what failed, its cause, its fix, and the run that showed it.

## biasgen: output mirror at the edge of saturation at ss_hot

- What failed: with PMOS units of w=5u l=1u (reference 10u ng=2, output unit 15u ng=3), the output
  unit's Vds at ss_hot (1.08 V, 85 C) was 0.266 V against a Vdsat of 0.257 V: no margin, with the
  M1 mirror diode at 0.79 V on iout and 21 mV across the series range switch.
- Cause: the 1.5u x 0.13u mirror diode needs 0.75-0.83 V at 70-170 uA, which leaves 0.25-0.3 V at
  1.08 V for the output unit and its switch; the units ran at too high a current density.
- Fix: PMOS units doubled to w=10u a finger (reference 20u ng=2, output unit 30u ng=3): Vdsat
  0.21 V at ss_hot against 0.255 V of Vds, and the output ratio came closer to 4.5 Iref. The series
  range switches then went from w=10u to w=20u (21 mV to 11 mV): Vds 0.273 V against Vdsat 0.207 V.
- Run: build/t/bg2.sp (biasgen driving a lone 1.5u x 0.13u rfmode=1 diode) at tt, ss_cold, ss_hot,
  ff_cold and ff_hot, printing the PSP vds and vdss of xmo1.

## startup bench: a stuck reference timed out instead of failing

- What failed: with the start-up device msk removed from a copy of biasgen (a reference that stays at
  zero), `signoff sim signoff/lna.toml startup --corner ss_cold` ran past 240 s and was stopped; the
  same case at tt printed err_pct = 100 in 12 s.
- Cause: with the stack never on, d1 and sh float on the bypass capacitors (0.55-0.65 V) while vg2 and
  g2 fall after en goes low at 10 us; M2's gate then sits below its source and gear integration took
  steps of picoseconds near 10.3 us (46,000 steps in 45 ns, in a hand run of the deck). A bench that
  must catch a stuck reference then reports a time-out, not the figure.
- Fix: the startup deck sets `.option method=trap` (after the configuration's gear). The stuck case
  then printed err_pct = 100 at ss_cold and ff_cold (132 s and 196 s for 17 runs each through
  signoff), and the design itself gave the same figures as under gear (ss_cold 0.78 % against 0.78 %).
  rshunt=1e12, gmin=1e-10 and chgtol=1e-16 did not help; reltol=1e-3 passed that spot in 15 s.
- Run: build/f2 (a copy of the worktree with msk commented out), bench/su_f2.sp at ss_cold by hand, and
  signoff sim ... startup --corner ss_cold and ff_cold with the same change (now
  tests/faults/no_startup.patch) made in the worktree for those runs and then undone.

## biasgen: reference NMOS too small for the stack current's spread

- What failed: over 16 mismatch samples at ss_cold, biasgen's iout (into a lone mirror diode) had a
  sigma of 4.0 % with NMOS reference units of w=4u l=1u; with the 1.5u x 0.13u M1 mirror diode on top,
  the whole LNA's stack current spread 3.73-4.85 mA (sigma 7 %) at ss_cold.
- Cause: mismatch runs with one group's mismatch switched off (mm_ok=0) left 1.1 % with the NMOS
  reference pair quiet, 3.2-3.4 % with the PMOS or rref quiet: the K = 4 pair's Vth mismatch, against
  only ~0.1 V across rref, dominates.
- Fix: NMOS units w=8u l=2u (four times the area, same W/L): sigma 2.6 % at ss_cold, iout 110 uA at tt.
- Run: build/t/bg9.sp and bg9m.sp with mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch, seeds 1-16.

## biasgen: off-state leakage of the reference NMOS

- What failed: with en = 0 the whole LNA drew 1.68 uA at ff_hot (spec: under 1 uA); 0.43 uA of it
  was the four 8u x 2u mn2 units, drain at pg (pulled to vdd), source on rref to vss.
- Cause: lv NMOS subthreshold leakage at 85 C and 1.32 V with Vgs = 0 and the full supply across one
  device; the larger units (previous entry) doubled it.
- Fix: footer switch mnf (w=20u l=0.13u, gate enh) under rref: off, it stacks under mn2, whose source
  then rises and cuts the leak 20 times (mn2 4.8 nA a unit). biasgen and biasdist together now draw
  81 nA at ff_hot with en = 0; the LNA 1.28 uA, the rest in the two banks' off switches (0.82 uA in
  bank_mid bit 2, 0.18 uA in bank_gs bit 2 at codes 3/3), outside this branch's files.
- Run: build/dbg/off2.sp (whole LNA, en = 0, per-device ids) and build/t/off_blk.sp, ff_hot.
## Signal path: NF 4.5 dB with a wide M1 in narrow fingers

- What failed: the first cut (M1 192 um in 128 fingers of 1.5 um, M2 200 um) gave NF 4.5 dB at tt with an
  ideal stand-in bias, against 5.0 dB at every corner and a 3.5 dB budget.
- Cause: the kit's RF variant (rfmode=1) adds gate resistance and a substrate network; M1's gate
  resistance was its largest noise term, above its channel noise, and grew with the finger count at this
  width. The wide device also lowered fT and the input Q.
- Fix: M1 96 um in 24 fingers of 4 um: NF 3.1 dB at tt with 22 dB of S21 (96, 144 and 192 um and finger
  widths 1.5 to 12 um compared).
- Run: hand ngspice .noise and .sp runs of a scratch deck at tt (kit models, ideal bias); not kept.

## Signal path: gain peak at 3.9 GHz, bank_mid sweep one-sided

- What failed: S21 peaked at 3.9 GHz and fell monotonically over cmid 0 to 7 (21.9 to 21.0 dB at 4.4 GHz).
- Cause: with Lint 1.85 nH the d1 tank resonated below the band even at code 0.
- Fix: Lint reduced (then set with the bank below).
- Run: bench sp_full at tt on a scratch copy with an ideal stand-in bias.

## Signal path: bank_mid moved the interstage gain by 0.05 dB

- What failed: with bank_mid at d1 spanning +-9 % of the d1 capacitance, S21 over its codes varied by
  0.05 dB (row mid_bank_centres 0.048 dB against 0.2 dB).
- Cause: the d1 tank has a Q near 2: M1 has no cascode, and at Vds near 0.3 V its output resistance and its
  Cgd feedback through the matched input load d1 to about 60 ohm (an AC current injected at d1 gave a
  58 ohm peak with Q 2.1).
- Fix: bank_mid spans about +-20 % (8 um units, 80 um unit switches) and Lint is 1.2 nH; the gain peaks
  inside the code range at every corner (0.23 to 0.69 dB above the better end). About 0.9 dB of S21 went.
- Run: signoff sim signoff/lna.toml sp_full (tt, then the five corners).

## Benches: ngspice crashed on a measure of an S-parameter sweep

- What failed: ngspice 45 ended with a segmentation fault on `meas sp ...` after an `sp` analysis.
- Cause: ngspice's measure does not serve the sp plot.
- Fix: the sp decks write their tables with wrdata and tools/post_sp.tcl reads them.
- Run: the first hand run of the sp deck at tt.

## Benches: stab table ended at 19.95 GHz

- What failed: tools/post_stab.tcl refused the stab tables: they ended at 19.95 GHz, not 20 GHz.
- Cause: `sp dec 200 0.1e9 20e9` stops at the last decade point under 20 GHz.
- Fix: the sweep runs to 20.3 GHz.
- Run: signoff sim signoff/lna.toml stab --corner tt.

## Benches: the function transient took 3.4 minutes

- What failed: the whole-circuit transient (4.2 us) took 3 min 23 s.
- Cause: ngspice takes the step argument as the largest step when it is under a fiftieth of the run, so
  `tran 10p 4.2u` held 10 ps steps through the microseconds of settling before the tone.
- Fix: `tran 1n 4.2u`: the step control shortens the step under the tone by itself; gain read 20.711 dB
  against 20.706 dB with 10 ps steps (DFT over the same window), in 30 s.
- Run: bench function at tt on a scratch copy with an ideal stand-in bias, both step settings.

## Banks: 1.3 uA drawn with en = 0 at ff_hot

- What failed: with en = 0 the whole LNA drew 1.28 uA at ff_hot, over the 1 uA of the pin rule.
- Cause: an off bank switch keeps its drain pulled to vdd, so the wide bit-2 switches of bank_mid (0.82 uA)
  and bank_gs (0.18 uA) leaked with vdd across them while the IP was off.
- Fix: each bank takes en; a bit's pull-up comes from ctl_nor2 (not c and en), so with en = 0 every pull-up
  is at 0 V and every switch is on: 0.44 uA at ff_hot. Row off_current (op.idd_off_ua at most 1 uA) keeps it.
- Run: signoff sim signoff/lna.toml op --corner ff_hot (idd_off_ua 1.28, then 0.437).

## Bias: the M1 mirror diode was narrower than M1's fingers

- What failed: the 1.5 um mirror diode no longer matched M1 once M1 moved to 4 um fingers; the stack over
  iin read 57 to 66 across corners against a width ratio of 64, and the diode's mismatch dominated the
  stack's spread (7 % sigma at ss_cold).
- Cause: narrow-width effects differ between a 1.5 um and a 4 um finger.
- Fix: the diode is one 4 um finger of M1 (N = 24); biasgen's output units went to 9 fingers (4.5 Iref a
  unit, 8 fingers gave a 6.2 mA stack at tt) and their range switches to 54 um: stack 6.86 mA at tt.
- Run: signoff sim signoff/lna.toml op --corner tt (istack_ma 7.05 with the 1.5 um diode, 6.18 with the
  4 um diode and 8-finger units, 6.86 with 9-finger units).

## Trim: cin chosen at code 0 at every corner

- What failed: the trim search (make trim on the schematic, trim/table.csv) chose cin = 0, the bank's
  smallest capacitance, at all five corners in both ranges: the input bank had no room left to re-centre
  a corner that needs less Ct.
- Cause: S21 rises as Ct falls (a smaller Ct raises Re(Zin) = gm1 Ls / Ct towards 50 ohm and the input
  Q), while S11 stays under -10 dB over the lower codes, so the rule (highest S21 with S11 <= -10 dB) walks
  to the rail. With Cex removed (scratch copy, sp_full at tt and ss_hot) the choice moved only to 0 and 1.
- Run: make trim on the schematic at fc8b23c (trim/table.csv).
- On the extracted core (Lg 3.75 nH, Ls 0.85 nH; section below), the best S11 over cmid lies at cin 4 at
  tt (-54 dB), cin 2 at ss_cold and ss_hot and cin 4 to 7 at the fast corners, so the match is centred in
  the bank; the rule still spends the margin on gain and settles at cin 0 or 1 (S11 -10.7 to -15.3 dB).
  Lg 2.75 nH would make the rule settle at cin 2 to 4, but only by a worse match at every code (best S11
  -14 dB at tt), so Lg stays at 3.75 nH and the rail choice stands as the rule's, not as a lost range: a
  corner or crossing whose match falls moves cin up. Run: 64-pair sweeps at 4.4 GHz on the extraction,
  Lg 2.75, 3.25 and 3.75 nH, at the five corners (build/lead/exp2.py).
- With the final input network (Rg 40 ohm, Lg 4.0 nH, Ls 0.4 nH) the rule again settles at cin 0 at every
  corner, S11 -11.4 to -16.9 dB (trim/table.csv, make trim on the extraction at 1be8a96).

## Layout: a gate pad under another net's Metal1 hung the extraction

- What failed: signoff's LVS and extraction of a control-gate cell timed out (3 min) with no report.
- Cause: a GatPoly contact pad drawn under the drain's Metal1 strip (another net); the extractor never
  finished on it.
- Fix: every gate pad lies clear of other nets' Metal1 (layout/ctl.py, layout/biasgen.py, and the RF
  transistors' end straps in layout/lna_core.py, which only the gate's own Metal1 covers).
- Run: signoff run on the scratch configuration of ctl_inv (--only drc,lvs), before and after.

## Layout: biasdist's via stacks

- What failed: layout/biasdist.py stopped (the shared stack() helper went up to Metal3 only), then DRC
  found 17 Metal4 landings under the minimum area (M4.d) in the vss via stacks.
- Cause: the helper was written for biasgen, whose stacks end at Metal3; a lone Metal4 landing of a stack
  is a minimum via pad.
- Fix: stack() goes up to TopMetal1 and grows every lone intermediate landing to the minimum area.
- Run: signoff run on the scratch configuration of biasdist alone (--only drc,lvs).

## Layout: cap_cmim terminals are polar in LVS

- What failed: the first LVS of the signal path matched no capacitor of Cex, Cc and Ctap1.
- Cause: LVS tells cap_cmim's terminals apart (the first is the top plate, TopMetal1; the second the
  bottom plate, Metal5); the netlist had listed them in the other order for these three.
- Fix: ip/lna_core.spice lists them in the drawn order (the kit's cap_cmim is a plain capacitor with 55
  mOhm in series, so the simulation is the same); the bottom plate, which carries the substrate parasitic,
  sits on the node where the trim absorbs it (g1, d1) or where the tap sees it (d2).
- Run: signoff run on the scratch configuration of the signal path (--only drc,lvs), before and after.

## Extraction: the input match lost (S11 -4.5 dB at tt)

- What failed: the first run on the extracted core (sp_full at tt, Lg 4.5 nH, Ls 0.25 nH, codes 0/3) read
  S11 -4.5 dB and S21 25.5 dB, against -14.5 dB and 20.7 dB on the schematic; make trim at tt on the
  extraction found no cin with S11 <= -10 dB in the listen range and only the rail code in the full range.
- Cause: the extraction gives each of M1's 24 fingers as its own device (ng=1, pre_layout=0). The kit's RF
  model adds a gate resistance per device (rgo 40 ohm), so the schematic's one 24-finger M1 sees 42.5 ohm
  at its gate and the extracted 24 fingers 4.6 ohm in parallel (Re(1/Y11) at 4.4 GHz, tt; scratch deck
  build/lead/exp/rg.sp). That gate resistance had been most of Re(Zin) on the schematic; without it
  Re(Zin) = gm1 Ls / Ct alone was far under 50 ohm. The same split lowers the NF (1.7 dB at tt) and
  raises the gain.
- Fix: Ls 0.85 nH and Lg 3.75 nH (ip/lna.spice), from a sweep of Ls 0.25-1.0 nH and Lg 3.0-5.5 nH over every
  cin at the five corners on the extracted netlist: the S11 = -10 dB edge, where the trim rule settles,
  lies at cin 2-4 at every corner, inside the bank's range both ways.
- Run: signoff sim signoff/lna.toml sp_full --corner tt (extraction of build/gds/lna_core.gds at
  commit 40f1371), then the sweep decks of build/lead/exp_corner.py on that run's netlists.
- Left open: which gate resistance is true for the drawn M1 (fingers strapped at both ends) is a modelling
  question the kit leaves open; the rows are judged on the extraction, as the specification asks.

## Extraction: K under 1 at the extreme code pairs

- What failed: stability_k on the extraction (Ls 0.85 nH, Lg 3.75 nH, no gate resistor): least K 0.548 at
  ff_cold (cin 7, cmid 0, at 5.3 GHz), under 1 at all five corners, where the schematic read 3.1 at least.
- Cause: the same split of M1 into one-finger devices that lost the match: the kit's per-device gate
  resistance (42.5 ohm for the 24-finger M1, 4.6 ohm for 24 fingers in parallel) had damped the input
  loop; with the low-loss gate and a larger Ls, M1's feedback through Cgd and the degeneration shows a
  negative input resistance near 5.3 GHz when the d1 tank is tuned high (cmid 0). Removing the extracted
  couplings d1-s1, g1-d1, d2-g2, d2-sh or d1-g2 one at a time moved K by under 0.1 (scratch runs), and a
  stronger de-Q of d1 (Rdq1 0.8 kOhm) only lifted it to 0.81.
- Fix: Rg, a 30 ohm silicided poly resistor (rsil 2 x 7.5 um) in series with M1's gate, and Ls 0.4 nH with
  Lg 4.0 nH: least K 1.18 at ff_cold in the scratch sweep of the nine pairs of cin and cmid in {0, 3, 7},
  1.10 in the stab bench at ff_cold (all its pairs, both ranges) and 1.32 at tt.
- Run: signoff run signoff/lna.toml (stability_k) at commit 6ec4c5c, before Rg; the
  scratch sweeps of build/lead/stab/run2.py and run3.py on that run's stab decks, then signoff sim
  signoff/lna.toml stab --corner ff_cold,tt with Rg drawn.

## Benches: the NF bench's bias-device count failed on the extraction

- What failed: nf_full and bias_noise gave no value on the extraction: "cells.spice has 81 bias devices,
  the schematic 47" (post_nf.tcl, tools/devsel.tcl).
- Cause: the extraction gives every finger of a multi-finger MOS as its own device, and leaves the inner
  chain nodes of the vg2 divider unnamed (net_...), so eight divider units touched no named bias net.
- Fix: devsel counts the kit's MOS by fingers (m x ng) and carries the selection through unnamed nets of
  bias devices; 89 on both views. Tests: devsel-fingers and devsel-fingers-lost (tests/devsel.test).
- Run: signoff run signoff/lna.toml on the extraction (nf bench post.log at tt), then tclsh on devsel with
  both netlists.

## Crossings: K 0.96 at ss, 1.32 V, -20 C with Rg at 30 ohm

- What failed: with Rg 30 ohm, the stab bench at the crossing ss transistors, 1.32 V, -20 C, res/cap wcs
  read K 0.958 (cin 7, cmid 0, 5.07 GHz); ff at 1.32 V, -20 C with res/cap wcs read 1.007 (doc/crossings.md,
  run E).
- Cause: the high supply with cold slow transistors raises gm, and the damping of the input loop is Rg's.
- Fix: Rg 40 ohm (rsil 2 x 10.2 um): K 1.10 and 1.15 at those two crossings in the scratch sweep of the
  crossings' own stab decks (build/lead/stab/run4.py; both ranges, cin 0/7, cmid 0/3/7); NF at ss_hot
  3.74 dB in the trim table (limit 5 dB). The supply crossings stay as a row: stability_k_supply, the stab
  bench at 1.08 and 1.32 V at every corner.
- Run: crossings run E (doc/crossings.md), the scratch sweep, then make trim on the extraction with Rg 40 ohm.

## Benches: the faulted start-up hung ngspice on the extraction

- What failed: the planted fault no_startup was not caught on the extraction: at tt, ss_cold and ff_cold
  the startup bench had not finished after signoff's 30-minute time-out, so the row gave no value there
  ("no item of spec:startup went from pass to fail").
- Cause: with the reference stuck at zero, ngspice took ever smaller steps right after the re-enable edge
  (12.0019 us) and never advanced; trap, gear, gmin, rshunt, abstol/vntol and 10 ns edges all stalled
  there in scratch runs (build/lead/fs).
- Fix: bench/startup.sp stops at 9 us; when the current 2 us after the first enable is under half the
  operating-point current (a stuck reference, which the bench's own final-mean rule scores 100) it prints
  err_pct = 100 and ends; otherwise it resumes to 20 us and judges both enables as before (tt: 0.1619 %
  against 0.1623 % uninterrupted). The faulted copy then printed err_pct = 100 at tt and ss_cold and over
  their 16 samples in 6 min 45 s on two threads.
- Run: signoff run signoff/lna.toml at commit dcc1ceb (faults: no_startup), then signoff sim ... startup
  --corner tt,ss_cold on a patched copy of 1be8a96's tree.

## IIP3 stretch: three attempts at -10 dBm, none adopted

- What failed: the stretch row iip3_tt (at least -10 dBm at tt, gating nothing) is missed on the extraction:
  -13.6 dBm (CI run at 1be8a96), against -11.0 dBm on the schematic before Rg and -9.3 dBm on the schematic
  now (the schematic's M1 keeps the kit's 42.5 ohm gate resistance, which lowers the input Q).
- Cause: two-tone DFTs at inner nets (the iip3 deck at tt on the extraction, saving g1m, d1, d2) put the
  third-order products at d1 already: input-referred -12.5 dBm at d1 and -7.4 dBm at M1's gate, so M1 and
  the swing of the d1 tank (74 mV a tone at -30 dBm) set it; the second stage adds about 1 dB.
- Attempts (each a scratch run of the iip3 deck and an .sp at 4.4 GHz, tt, extracted core, the committed
  codes cin 0 / cmid 3 unless named; changes made outside the drawn core so no layout was redrawn):
  1. Input Q: Ct up through the input bank (cin 7, 267 fF against 144 fF): -12.97 dBm, S21 22.0 dB (-0.9);
     Ls 0.6 nH for 0.4: -13.19 dBm, S21 21.7 dB (-1.2). Less than a dB of IIP3 per dB of gain.
  2. Interstage gain given away at d1 (a resistor across Lint in parallel with Rdq1's 2.1 kOhm): 1 kOhm
     -12.82 dBm (S21 -0.75 dB), 500 ohm -12.14 dBm (-1.45 dB), 200 ohm -10.42 dBm (S21 19.6 dB, -3.3 dB).
     One dB of IIP3 for one dB of gain; -10 dBm needs about 3.7 dB. The same de-Q flattens the interstage
     bank's gain peak that the project row mid_bank_centres holds (at least 0.2 dB): at tt 0.94 dB falls to
     0.41 dB with 200 ohm, at ff_hot 0.45 dB (the five corners' worst) to 0.29 dB, and the crossing already
     at 0.065 dB (doc/crossings.md) falls further.
  3. Current and headroom: stack current down 24 % and 33 % (M1's mirror node pulled down): -14.5 and
     -14.8 dBm (worse: the d1 swing stays while the first stage's own linearity falls); M1 Vds up 50 mV
     (vg2 pulled up): -13.85 dBm (no gain, so the products are not M1 entering triode). The interstage code
     cmid 7 gave -11.3 dBm at -0.95 dB, a cancellation between the two stages' products that depends on
     the tank's phase, not a margin, and not the locked trim rule's choice.
- Fix: none adopted. The only trade that reaches -10 dBm (attempt 2, Rdq1 near 150 ohm) gives up 3.7 dB of
  S21 at every corner and most of the interstage bank's gain peak, the trim that the product is built
  around; the stretch row stays printed as missed at its figure on the committed design (signoff/pending).
- Run: scratch decks build/lead/iip3x (mk.sh, midsweep.sh, im3.tcl: the iip3 and sp_full fixtures around
  the extraction of commit 54a3e60's layout, tt and ff_hot headers as signoff writes them), 2026-12-24.

## Layout: two layout runs at once broke each other's PCell library load

- What failed: .ci/run on a clean clone at f9cd5e5 ended SIGNOFF FAIL: the faults check could not build
  the copy of fault no_startup ("the fault's build failed"): its `make layout` stopped in the kit's PCell
  library with "No such file or directory: '/tmp/via_stack_code_pre.py'". The run at 8f54a70, with the same
  layout code, had passed.
- Cause: the kit's library (sg13g2_pycell_lib) writes each preprocessed PCell module to the temp folder
  under a fixed name and removes it after loading; signoff builds its faults' copies in parallel, so one
  run removed the other's file. Six layout scripts started at once: one of six failed.
- Fix: layout/kit.py loads the library with Python's temp folder set to a folder of its own
  (tempfile.mkdtemp, removed at exit). Six at once: six passed; the GDS is unchanged (KLayout's LayoutDiff).
- Run: .ci/run at f9cd5e5 (build/signoff/lna/faults/no_startup/build.log of that clone), then the six
  parallel runs of layout/lna_core.py with and without the fix.

## Two views: the 40 ohm Rg served only the per-finger view (review D1, S1)

- What failed: the merged view (one ng=24 M1 and one ng=50 M2, the extraction's capacitances kept) reads its
  own gate resistance (42.5 ohm on M1) plus the 40 ohm Rg: NF 5.25 dB at ss_hot in a merged copy that left
  the kit's pre_layout estimate on (4.79 dB with the extraction's pre_layout=0, bench merged at f996c84),
  S21 5-6 dB under the per-finger view. Rg cut to 4 ohm alone: per-finger K 0.89 (ss_hot) and 0.82
  (ff_cold), S11 -6.9 dB at ss_hot.
- The mode: with Rg cut, the least K of the per-finger view sits at 5.0 GHz, just above the band, in the
  listen range at cin 0, cmid 0 (and full range, cin 7, cmid 0): the d1 tank is inductive there, and M2's
  source held by Cbyp shows about -gm2 Cgs2 / Cs at g2 (review R8), which Cc hands to d1 and Cgd1 to the
  input. A resistor in series with M2's gate alone lifts K from 0.94 to 2.6 at ff_cold (Rg 10 ohm), so the
  mode lives at g2.
- Attempts, each at the corner's committed codes (0,3)/(0,4), both views (scratch decks around signoff's
  extraction of 023062a's layout, outside the repository; merged view with pre_layout left at the kit's
  default, so its NF reads about 0.45 dB high):
  1. Rg 10 ohm alone: per-finger K 0.94 (ff_cold), S11 -7.65 dB (ss_hot); merged NF 4.20 dB (ss_hot).
  2. Rg 10 ohm and the d1 tank de-Q'd (2 kOhm and 1 kOhm across Lint beside Rdq1's 2.1 kOhm): per-finger K
     1.12 and 1.28 (ff_cold) at 0.4 and 0.8 dB of S21; S11 -8.0 and -8.4 dB (ss_hot); merged NF 4.25 and
     4.29 dB. Too little K for the gain it costs.
  3. Rg 10 ohm and Rg2 at M2's gate (20 and 30 ohm): per-finger K 2.0 and 2.6 (ff_cold), NF 2.81 and 2.91
     dB (ss_hot); merged NF 4.52 and 4.62 dB (ss_hot); S11 -9.7 dB (ss_hot). Adopted with 20 ohm, then Lg
     and Ls re-balanced for the match in both views and on the package: Ls 0.3 nH lumped (0.55 nH with
     vss_in's wires), Lg 4.5 nH: per-finger S11 -13.3 dB (tt) and -10.8 dB (ss_hot), merged view (its
     pre_layout=0) S11 -12.1 and -11.0 dB, NF 3.22 and 3.94 dB.
- Fix: Rg 10 ohm (rsil 2 x 1.6 um) and Rg2 20 ohm (rsil 2 x 4.5 um) between Cc's top plate (g2c) and M2's
  gate, in both views (ip/lna_core.spice, layout/lna_core.py); Lg 4.5 nH, Ls 0.3 nH (ip/lna.spice). The
  figures of both views at every corner, each after its own trim, are the CI run's (README).
- Run: scratch decks (a Python harness writing ngspice decks around build/signoff's extraction netlist,
  /work/exp/h, not committed), 2026-12-24; then the benches merged, nf, sp_full and stab through signoff.

## Package: K below 1 with the core's ground on two bondwires (review D2, S2)

- What failed: bench package (1 nH and 0.1 ohm on vdd; vss and vss_in two 0.5 nH, 0.05 ohm wires each) at the
  committed codes: K -0.27 (ff_cold) to 0.19 (ss_hot), worst at 2.9-3.3 GHz at (0,0), at f996c84 (before
  Rg2); with Rg2 and 22 pF of decoupling in a scratch copy, K -0.24 to 0.02 and S11 -2.2 dB at tt.
- Cause: the vss wires. vdd's wire alone leaves K at 1.28 (tt) and 1.14 (ff_cold); the two vss wires alone
  take it to -0.43 (tt). M1's drain current returns through the d1 tank and Cbyp to vss, so it crosses both
  grounds' wires, and the output's return shares the vss wires. Moving M1's body, g1's and s1's wiring
  capacitance or Ctap2 off vss changed little (K -0.06 to 0.34 at tt); Cbyp on vss_in put M2's current
  through Ls's wires (S21 -4.7 dB at ff_cold); decoupling alone did not help (its resonance with the vss
  wires gave K -16 at 2 GHz with an ideal vdd).
- Fix: vss on eight wires (downbonds to the package's paddle, 62 pH): K 1.33-1.46 at the five corners with the
  decoupling, S11 -8.0 to -10.2 dB at Lg 4.0 nH and -9.1 to -10.6 dB at Lg 4.5 nH (tt, ss_hot). Four wires:
  K 0.33 (ff_cold), six 1.27 (tt).
- Run: bench package through signoff at f996c84 (build/p_all of the merged-view worktree) and scratch package
  decks around the extraction (as above), 2026-12-24.

## Layout: the mirror diode's east dummy failed LVS

- What failed: `signoff run signoff/lna_core.toml` with md drawn inside M1's array (review D5): LVS counted 43
  nmos in the layout against 42 in the schematic.
- Cause: the east dummy had source and drain on iin but its gate on vss; netgen drops only fully shorted
  devices.
- Fix: the east dummy's gate joined to md's gate on iin; LVS matched (SIGNOFF PASS at c4ed32a).
- Run: signoff run signoff/lna_core.toml on the layout branch before ae0d82c.

## Mirror diode: drawn beside M1, not inside its finger array (review D5)

- What failed: md was its own one-finger active 1.2 um east of M1's last finger, so a gradient across M1's
  array (diffusion, stress, lithography) moves M1 and md apart and the 24:1 ratio with it; the kit's card
  takes no diffusion or stress terms, so no corner or mismatch sample showed it.
- Cause: the first layout placed md where its wiring was shortest.
- Fix: M1 drawn as two halves of 12 fingers with md between them, in a three-finger active of its own
  (dummy, md, dummy), on M1's finger pitch (layout/lna_core.py); the dummies stand in the schematic too
  (ip/biasdist.spice). The op bench's stack current is the same before and after, as the kit's model must
  give it: 6.7293 mA (tt), 6.1905 mA (ss_hot), 10.759 mA (ff_hot) at f6ffd7e and at ae0d82c (md moved,
  extraction); the benefit is in silicon only.
- Run: signoff sim signoff/lna.toml op --corner tt,ss_hot,ff_hot at f6ffd7e and at ae0d82c (layout branch).

## bank_mid: the d1 gain peak outside the codes at a crossing (review D6)

- What failed: the project row mid_bank_centres (at least 0.2 dB) at the crossing ss transistors, 1.08 V,
  85 C, low capacitors (ss_rcbcs_hot): 0.065 dB in crossings run F, 0.091 dB on the tree with Rg2.
- Cause: for a switch of fixed Q the off capacitance over the unit capacitance is fixed (about 0.5), so the
  bank's own range is fixed near 3:1; its span of d1's capacitance grows only with its size.
- Fix: units of 10 x 8 um (121 fF, was 8 x 8 um, 97 fF) with 100 um unit switches (Q 32 kept), in
  ip/capbank_mid.spice and layout/capbank.py; row bank_mid_span (the model's span_mid_pct, at least 12 %,
  which the 8 x 8 um bank misses at ff_cold with 11.1 %). The peak moved about two codes down (full cmid 2).
- Run: crossings run G (doc/crossings.md): 0.451 dB at ss_rcbcs_hot, least 0.245 dB at ff_rcwcs_hot.

## Kick bench: gear integration hid a slowly growing mode

- What failed: an LC test mode that grows with a 50 ns time constant at 5 GHz (review R8's own case) was
  judged stable by the kick bench's judge: decay 0.29, no rising step.
- Cause: gear integration at 8 ps steps damps a 5 GHz mode with a 9.3 ns numerical time constant; the bench
  inherited gear from the configuration's options.
- Fix: `.option method=trap` in bench/kick.sp; the same case then reads decay 1.30 with 7 rising steps
  (tests/cases/kick_growth.cir through tools/post_kick.tcl, a test in tests/kick.test).
- Run: tests/cases/kick_growth.cir, 2026-12-24 (mid branch, de8d217).

## Start-up bench: the reference copy lost its place in the pins

- What failed: bench/startup.sp stopped at every corner with "Too few parameters for subcircuit type lna
  (instance: xxref)" after vss_in joined the top's pins.
- Cause: the pin change edited the decks' xdut lines; the start-up deck's steady reference copy xref was
  left with the old pins.
- Fix: xref takes vss_in and its bondwires like xdut; startup at tt reads 0.166 %, 0.158-0.169 % over 16
  samples.
- Run: signoff sim signoff/lna.toml startup --corner tt (the mid branch's crossings run G found it).

## Datasheet: two figures printed wrong on the first real run

- What failed: on the first run with both views (a local copy of benches at 928723b), the model section and
  the closing line named the merged view as the run's view, and |Delta| 0.9964 printed as 1.00.
- Cause: the loop over both views reused the variable that held the run's view; Delta printed to 2
  decimals.
- Fix: the loop's own variable, a test that the view's name survives; K printed to 0.001 and |Delta| to
  0.0001.
- Run: tools/datasheet.tcl on build/dscomp (ds branch), 2026-12-24.

## lna_cal flow: the comparator's decision did not fit the clock, and too many cells

- What failed: the flow bench on the first lna_cal (5baf813 and its successors to 0404b0f) routed clean but
  missed setup by 0.985 ns at slow and placed 745 cells against the 500 of the architecture.
- Cause: cmp_out, valid 6.5 ns after the clock edge (the comparator's 5 ns after cmp_clk plus its budget),
  went straight through about 17 logic levels into the wait counter and cmp_clk; the flow's repair buffers
  and a one-hot recoding of the state machine made up the count.
- Fix: cmp_out is registered at the edge where cmp_clk falls and acted on one clock later (state DECIDE);
  state and phase kept binary; the wait counter loads by comparisons against constants; two registers
  derived instead of stored. 400 cells after synthesis, 467 routed, setup slack 0.90 ns at slow, hold
  0.052 ns at fast.
- Run: signoff sim signoff/lna.toml flow at 234b6af (h-cal), and at 0404b0f before.

## Command benches: the search cells missing from the trim decks

- What failed: make trim stopped at every corner with "unknown subckt: xdut.xpdet" once ip/lna.spice
  placed pdet and cmpaz at d2.
- Cause: a command bench with cell = "lna_core" gets that cell alone in SIGNOFF_NETLIST; the decks that copy
  the lna subcircuit (tools/trimrun.tcl, tools/model.tcl) had no pdet or cmpaz.
- Fix: provant::search_cells (tools/lib.tcl) gives the include lines of the two schematic cells, and every
  deck that copies the lna subcircuit takes them.
- Run: make trim JOBS=2 at 52d38bd.

## Loop bench: an operating point before the transient stopped the co-simulation

- What failed: a trial deck with lna_cal under d_cosim that ran `op` before `tran` left every digital output
  at 0 for the whole transient; the first loop deck also showed no az at all.
- Cause: after an `op` in the same control block the d_cosim instance took no events (trial at /tmp, ngspice
  45 with ivlng); and lna_cal's reset is asynchronous on a falling edge, which a reset input low from t = 0
  never gives.
- Fix: the loop decks run `tran` alone and drive the reset high, low at 0.03 ns, high at 0.06 ns; every
  d_cosim output is 0 in the transient's operating point, so each code bit leaves lna_cal as its xor with
  the held bit and the bridge of that bit undoes it (bench/loop_top.sv, bench/loop_circuit.spice).
- Run: signoff sim signoff/lna.toml loop --corner tt at 66d52fc's deck (no az); toy decks in Icarus and
  ngspice.

## pdet: the detector pair's source and bulk swapped

- What failed: pdet's first cut gave 1.92 mV/dB (full) and 0.59 mV/dB (listen) at tt against 3.
- Cause: the detector pmos and its replica had source and bulk on each other's nodes.
- Fix: the pair's source on the tail, bulk with it; then three gain stages on a weak-inversion constant-gm
  bias so each stage's gm r is flat over corners: slope 5.41 (ss_hot, listen) to 40.8 mV/dB.
- Run: signoff sim signoff/lna.toml pdet at d49af23, then at 5e4c3f8 and d4bf05b (schematic of pdet fed from
  the extraction's d2 source).

## cmpaz: wrong decisions on 0.05 dB at the weakest slope (three attempts and a fourth)

- What failed: the row cmpaz_wrong (no wrong decision on +-0.15 mV, at once and after a 1.6 us hold, with the
  comparator's own noise; schematic of cmpaz).
- Attempt 1 (da4758c): held reference of in on a 200 fF capacitor, three preamplifier stages storing their
  offsets on the next stage's couplings, a strongarm latch: no wrong decision without noise at the five
  corners, 1-2 of 4 wrong with its own noise (e_n 13-17 nV/rtHz).
- Attempt 2 (0bd7e0b): stage 3's offset stored on the latch's inputs, smaller stage switches on larger
  couplings, the reference on 300 fF (m1b's thin-oxide gate leaked 26 pA at ff_hot as 20u x 0.2u and drooped
  it): without noise over 8 mismatch samples, ff_hot 5 of 8 wrong (the latch's offset over a preamplifier gain
  of about 40).
- Attempt 3 (70c2ed6): wider stage inputs on 200 fF couplings, pmos cascodes before the latch's inputs (its
  kick on the floating inputs flipped decisions at ff_hot): without noise at ff_hot 5 of 8 samples right;
  with noise (signoff sim cmpaz, 16 samples, five corners) 9-14 of 64 decisions wrong at each corner.
- Attempt 4 (this merge): in through a 150 fF capacitor into stage 1, both gates held at the bias while
  tracking, since the detector's level at -35 dBm (0.84 V, tt) left the nmos reference switch of attempts 1-3
  open (the held reference sat at 0.51-0.65 V); the loop then decides right on the extraction (bench loop at
  tt: a win then a loss, cmid 2 kept). With noise at tt: 2 of 4 wrong nominal, 9 of 16 samples with a wrong
  decision (signoff sim cmpaz --corner tt).
- Cause: the comparator's input noise (16-20 nV/rtHz) over its first stage's band (about 26 MHz) is about
  0.1 mV rms against a 0.15 mV step, and the latch's offset is left at some tens of uV after the stored
  stages. Behind it, the detector's own output noise (18-26 mV rms from 100 kHz to 10 GHz, pdet bench) is
  larger still against its 5.4-40.8 mV/dB: the decision on 0.05 dB is noise-limited at the detector, so the
  fix is in the search's plan (a stronger calibration tone, several compares a candidate, a narrower detector
  band with a longer cmid wait), not in the comparator alone.
- Status: cmpaz_wrong and cmpaz_wrong_mismatch stay in signoff/pending with their best figures.

## Operating point: the search's comparator off stalled the trim search at ss_cold

- What failed: make trim at 52d38bd ran past signoff's 30 minutes at ss_cold (the four other corners took
  about 12 minutes each, against some 3 before the search's cells).
- Cause: off (det_en = 0), cmpaz's logic supply is cut, so its switches' gates, the nodes they hold and its
  input were left on leakage alone; every operating point of the whole LNA fell to gmin stepping, and at
  ss_cold to source stepping and a transient operating point. With those nodes clamped (cmpaz, off) the
  whole LNA still took more than ngspice's default 100 Newton steps at ss_cold.
- Fix: off, vdl, trk, a2, a3, the held nodes, vc and in are clamped to vss by small nmos; [spice] itl1=1000
  in both configurations. One operating point of the trim deck at ss_cold: 1.3 s, no stepping (about 10 s
  before). At tt and ff_cold every operating point still took dynamic gmin stepping (the CI run at 94d9457:
  330 notes in tt's trim deck, about 4 s an operating point): the loads' common modes (pdet cm1, cm2;
  cmpaz c2m, c3m) and cmpaz's stage 1 tail are clamped too. Clamping the references' resistor node (nf)
  was tried and dropped: nr at vss leaks about 0.2 uA through mn2 at ff_hot (216-239 nA off against 10).
  Off at ff_hot: pdet 6.8 nA, cmpaz 8.6 nA; the trim deck's operating point at all five corners with no
  stepping; pdet and cmpaz at tt on as before (slope 29.05 and 9.10 mV/dB, 42.8 and 60.1 uA).
- Run: the trim decks of signoff sim signoff/lna.toml trim (CI run at 94d9457), their operating points alone
  at /tmp; signoff sim pdet and cmpaz at tt.

## Loop bench: the kept code compared with a source's reading

- What failed: row loop_kept read 2.000178e-12 (at most 0) in the CI run at 5552e39, with the kept cmid 2
  right.
- Cause: the trim table's cmid came back into the control block as a source's node voltage, 2.000000000002.
- Fix: rounded to the nearest code in bench/loop.sp (and bench/quick.sp's three codes).
- Run: .ci/run at 5552e39 under taskset -c 0,1 (spec check: 58 of 61 items, loop_kept and the two pending
  cmpaz rows failed).

## Loop bench: the compare figures read at the latch-clearing pulse

- What failed: after bench/loop_top.sv gained its cmp_clk pulse at 0.2-2.2 ns (clearing cmpaz's hold
  latch), the loop deck's first cmp_clk edge was that pulse: in the CI run at 23e4736 loop_win1 (row
  loop_win) and the first step were read at 2.1 ns, the second compare's figures at the first compare. The
  kept code (row loop_kept, from lna_cal's register at 199.5 ns) was read right.
- Cause: the deck counts cmp_clk's edges from t = 0.
- Fix: cmp_clk's edges counted from 5 ns (meas td=5n) in bench/loop.sp and bench/quick.sp.
- Run: .ci/run at 23e4736 (seven cores): t_dec1 2.235 ns, loop_step_win_mv -544.7 in the loop's run.log;
  after the fix, signoff sim loop --corner tt at d96d1a6: a win at +1.92 mV, a loss at -1.90 mV, cmid 2 kept.

## Search documents: the record's detector noiseless, W_DET and W_CIN narrower than stated

- What failed: three statements about the start-up search. The README's rows table and the datasheet's
  Search record gave rows search_shortfall and search_time as met with no word that the record's detector
  is noiseless; the README's waits table gave W_DET as the detector's 30 ns budget and W_CIN as the wait
  after any cin step, so a user would trust codes that the search does not find.
- Cause: model/search_run.sv takes the detector at its budget with no noise (the comparator's offset and
  noise alone), while pdet's own output noise (the datasheet's pdet table) lies mostly in the comparator's
  band and az does not cancel it. The cmpaz bench holds det_en high from the start and the loop bench
  starts with the detector on, so no bench runs pdet's and cmpaz's start-up before a first compare, which
  W_DET alone precedes in quick mode and in a full search started with en high at cin 0. The settle bench
  steps cin by one code only, while a full search started with en high from a high held cin steps it to 0.
- Fix: the documents narrowed to what the search does: the README's waits and rows tables, the datasheet's
  Search record (and tools/datasheet.tcl's text), settle_share's description in signoff/lna.toml; pending
  rows search_detector_noise, search_det_startup and search_cin_reset. The circuit, the logic and the
  limits are unchanged.
- Run: simulations outside the project's benches, not committed, and not rerun for this note: rtl/lna_cal.sv
  in Icarus around each corner's S21 of all 64 pairs from the extracted LNA with pdet's .noise output as
  the decision noise, 20 seeds a corner; cmpaz's schematic at ss_cold with az W_DET after det_en; the
  extracted LNA with cin stepped from 7 to 0. Their figures stand in no document until a project bench
  makes them.
