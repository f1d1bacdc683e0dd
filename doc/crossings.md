# Crossings of the corners

Issue 6, part 3. Every figure here is from the **schematic** of lna_core (no extraction), one run at each
crossing, outside CI, with no mismatch samples.

## What a crossing is, and why these eight

The five corners of `signoff/lna.limits.toml` move every factor the same way: slow transistors with the
low supply and high (wcs) resistors and capacitors, fast transistors with the high supply and low (bcs)
passives. The specification's ranges (process, 1.08 to 1.32 V, -20 to 85 C, and the kit's passive corners)
allow any combination of them, and a circuit can fail where the factors pull against each other. A
crossing is such a combination:

| Crossing | MOS | vdd (V) | temp (C) | res, cap, hbt | trim_row (codes of) | What it tests |
|---|---|---|---|---|---|---|
| ff_1v08_hot | ff | 1.08 | 85 | bcs | 5 (ff_hot) | fast, high-current stack at the low supply, hot: M2 headroom, off current |
| ff_1v08_cold | ff | 1.08 | -20 | bcs | 4 (ff_cold) | the same, cold |
| ss_1v32_cold | ss | 1.32 | -20 | wcs | 2 (ss_cold) | slow transistors at the high supply, cold: the reference and start-up |
| ss_1v32_hot | ss | 1.32 | 85 | wcs | 3 (ss_hot) | the same, hot |
| ss_rcbcs_cold | ss | 1.08 | -20 | bcs | 2 (ss_cold) | passives against transistors: low gm with small capacitors (tanks tuned high) and low resistors (Rdq, Rb, the bias reference) |
| ss_rcbcs_hot | ss | 1.08 | 85 | bcs | 3 (ss_hot) | the same, hot (it gave the lowest S21 of all) |
| ff_rcwcs_cold | ff | 1.32 | -20 | wcs | 4 (ff_cold) | high gm with large capacitors (tanks tuned low) and high resistors |
| ff_rcwcs_hot | ff | 1.32 | 85 | wcs | 5 (ff_hot) | the same, hot |

Each crossing uses the trim codes of the corner named by its trim_row (`trim/codes.spice`, chosen by
`make trim` on the schematic at the five corners, commit fc8b23c): full range cin 0, cmid 3 at every row;
listen range cin 0, cmid 5, except row 4 (ff_cold), cmid 6. No re-trim was run at the crossings. In each
deck `trim/codes.spice` sets `.param trim_row = 1` and signoff appends the corner's `.param trim_row=N`
after it; a small ngspice deck (build/crossings/ptest.sp, run with `ngspice -b`) showed that the last
definition wins, so each crossing used its own row.

## How it was run

A scratch configuration, `build/crossings/x.toml` (not committed), of kind models, that includes nothing
locked. It holds:
- kind, kit and `[models] no_liberty` as in `signoff/lna.limits.toml`;
- the cell (lna_core, schematic `ip/lna_core.spice`), `[spice] options = "reltol=1e-4 method=gear"` and
  the benches op, sp_full, sp_listen, nf, startup, stab and kick with their posts, copied from
  `signoff/lna.toml`;
- the eight crossing corners above (`params = {trim_row = N}`);
- the `[[spec]]` rows that those benches feed, limits unchanged: from `signoff/lna.limits.toml` s21_full,
  nf_full, s11_full, s21_listen, stability_k, stability_delta, startup, bias_noise; from
  `signoff/lna.toml` kick_rising, kick_decay, headroom_m1, headroom_m2, off_current, mid_bank_centres.
  Left out: the two mismatch rows (s21_full_mismatch, startup_mismatch; a crossing is one run, no
  samples) and the tt-only stretch row nf_tt (no typical corner here).

The schematic changed while this work ran, so the crossings were run twice, at two commits, with the same
configuration and the same `trim/codes.spice`:

| Run | Command | Started (UTC) | Commit | Schematic of lna_core | Wall time |
|---|---|---|---|---|---|
| A | `signoff run build/crossings/x.toml -j 1 --out build/crossings/run` | 2026-12-24 00:26:54 | 3f33a27 | with the estimated wire loads xw1-xw8 (kit cparasitic); cap_cmim terminals in the old order | 9 min 46 s (spec check 585 s) |
| B | `signoff run build/crossings/x.toml -j 1 --out build/crossings/run_head` | 2026-12-24 00:40:02 | 40f1371 | wire loads removed (the drawn core's extraction is to supply them); cap_cmim top plate first, as drawn | 9 min 43 s (spec check 582 s) |

The netlist that each run simulated was checked against its commit: in run A every one of the 56 runs'
`cells.spice` holds 3f33a27's lna_core (xcex g1 s1, eight cparasitic loads), and signoff's input hashes of
run B all match 40f1371. Each run ended in SIGNOFF FAIL with 13 of 14 rows met (the configuration has no
pending list). Of the wall time, the kick bench takes 110-140 s a crossing; every other bench takes
under about 25 s a crossing (startup 5-22 s, stab 3-6 s, the rest 1-4 s; from the run files' times in
run A). Run folders: `build/crossings/run{,_head}/spec/BENCH/CROSSING/` (run.sp, run.log, post.log), and `spec/table.md`, `spec/values.csv` of each run.

## Figures, one line per crossing and bench

Limits in brackets; every row must hold at each crossing. Vds1, Vds2: op.vds1_min_v, op.vds2_min_v (V,
both ranges); Ioff: op.idd_off_ua; mid drop: sp_full.mid_edge_drop_db (best S21 over the cmid codes less
the better of codes 0 and 7); err: startup.err_pct; bias NF: nf.bias_share_db; rising, decay: the kick
rows. S-parameters and NF in dB at 4.4 GHz.

| Crossing | Bench | Figures, run A (limit) | Run A | Figures, run B | Run B |
|---|---|---|---|---|---|
| ff_1v08_hot | op | Vds1 0.312 (>= 0.2 V); Vds2 0.624 (>= 0.4 V); Ioff 0.259 (<= 1 uA) | met | Vds1 0.312; Vds2 0.624; Ioff 0.259 | met |
| ff_1v08_hot | sp_full | S21 18.97 (>= 10 dB); S11 -12.55 (<= -8 dB); mid drop 0.244 (>= 0.2 dB) | met | S21 19.09; S11 -11.46; mid drop 0.298 | met |
| ff_1v08_hot | sp_listen | S21 listen 16.23 (>= 6 dB) | met | S21 listen 16.32 | met |
| ff_1v08_hot | nf | NF 3.97 (<= 5 dB); bias NF 0.0096 (<= 0.1 dB) | met | NF 4.09; bias NF 0.0093 | met |
| ff_1v08_hot | startup | err % 0.02 (<= 5 %) | met | err % 0.019 | met |
| ff_1v08_hot | stab | K min 3.50 (>= 1); Delta max 0.9974 (<= 1) | met | K min 3.32; Delta max 0.9974 | met |
| ff_1v08_hot | kick | rising 0 (<= 0); decay 1 (<= 1) | met | rising 0; decay 1 | met |
| ff_1v08_cold | op | Vds1 0.321 (>= 0.2 V); Vds2 0.646 (>= 0.4 V); Ioff 0.04 (<= 1 uA) | met | Vds1 0.321; Vds2 0.646; Ioff 0.04 | met |
| ff_1v08_cold | sp_full | S21 19.91 (>= 10 dB); S11 -12.64 (<= -8 dB); mid drop 0.315 (>= 0.2 dB) | met | S21 20.07; S11 -12.06; mid drop 0.391 | met |
| ff_1v08_cold | sp_listen | S21 listen 14.55 (>= 6 dB) | met | S21 listen 14.67 | met |
| ff_1v08_cold | nf | NF 2.95 (<= 5 dB); bias NF 0.009 (<= 0.1 dB) | met | NF 3.07; bias NF 0.0087 | met |
| ff_1v08_cold | startup | err % 0.024 (<= 5 %) | met | err % 0.022 | met |
| ff_1v08_cold | stab | K min 3.35 (>= 1); Delta max 0.9965 (<= 1) | met | K min 3.19; Delta max 0.9964 | met |
| ff_1v08_cold | kick | rising 0 (<= 0); decay 1 (<= 1) | met | rising 0; decay 1 | met |
| ss_1v32_cold | op | Vds1 0.445 (>= 0.2 V); Vds2 0.769 (>= 0.4 V); Ioff 0.0084 (<= 1 uA) | met | Vds1 0.445; Vds2 0.769; Ioff 0.0084 | met |
| ss_1v32_cold | sp_full | S21 20.86 (>= 10 dB); S11 -11.69 (<= -8 dB); mid drop 0.548 (>= 0.2 dB) | met | S21 21.15; S11 -11.78; mid drop 0.713 | met |
| ss_1v32_cold | sp_listen | S21 listen 14.49 (>= 6 dB) | met | S21 listen 14.70 | met |
| ss_1v32_cold | nf | NF 2.75 (<= 5 dB); bias NF 0.0087 (<= 0.1 dB) | met | NF 2.87; bias NF 0.0084 | met |
| ss_1v32_cold | startup | err % 0.588 (<= 5 %) | met | err % 0.573 | met |
| ss_1v32_cold | stab | K min 2.96 (>= 1); Delta max 0.9949 (<= 1) | met | K min 2.78; Delta max 0.9949 | met |
| ss_1v32_cold | kick | rising 0 (<= 0); decay 1 (<= 1) | met | rising 0; decay 1 | met |
| ss_1v32_hot | op | Vds1 0.431 (>= 0.2 V); Vds2 0.748 (>= 0.4 V); Ioff 0.025 (<= 1 uA) | met | Vds1 0.431; Vds2 0.748; Ioff 0.025 | met |
| ss_1v32_hot | sp_full | S21 21.01 (>= 10 dB); S11 -12.59 (<= -8 dB); mid drop 0.406 (>= 0.2 dB) | met | S21 21.27; S11 -12.44; mid drop 0.541 | met |
| ss_1v32_hot | sp_listen | S21 listen 16.04 (>= 6 dB) | met | S21 listen 16.28 | met |
| ss_1v32_hot | nf | NF 3.59 (<= 5 dB); bias NF 0.0097 (<= 0.1 dB) | met | NF 3.73; bias NF 0.0093 | met |
| ss_1v32_hot | startup | err % 0.505 (<= 5 %) | met | err % 0.494 | met |
| ss_1v32_hot | stab | K min 2.95 (>= 1); Delta max 0.9956 (<= 1) | met | K min 2.76; Delta max 0.9956 | met |
| ss_1v32_hot | kick | rising 0 (<= 0); decay 1 (<= 1) | met | rising 0; decay 1 | met |
| ss_rcbcs_cold | op | Vds1 0.243 (>= 0.2 V); Vds2 0.732 (>= 0.4 V); Ioff 0.0023 (<= 1 uA) | met | Vds1 0.243; Vds2 0.732; Ioff 0.0023 | met |
| ss_rcbcs_cold | sp_full | S21 18.66 (>= 10 dB); S11 -10.20 (<= -8 dB); mid drop 0.308 (>= 0.2 dB) | met | S21 18.75; S11 -9.21; mid drop 0.269 | met |
| ss_rcbcs_cold | sp_listen | S21 listen 13.62 (>= 6 dB) | met | S21 listen 13.56 | met |
| ss_rcbcs_cold | nf | NF 3.08 (<= 5 dB); bias NF 0.0088 (<= 0.1 dB) | met | NF 3.20; bias NF 0.0085 | met |
| ss_rcbcs_cold | startup | err % 0.029 (<= 5 %) | met | err % 0.028 | met |
| ss_rcbcs_cold | stab | K min 3.22 (>= 1); Delta max 0.9966 (<= 1) | met | K min 3.05; Delta max 0.9966 | met |
| ss_rcbcs_cold | kick | rising 0 (<= 0); decay 1 (<= 1) | met | rising 0; decay 1 | met |
| ss_rcbcs_hot | op | Vds1 0.234 (>= 0.2 V); Vds2 0.714 (>= 0.4 V); Ioff 0.013 (<= 1 uA) | met | Vds1 0.234; Vds2 0.714; Ioff 0.013 | met |
| ss_rcbcs_hot | sp_full | S21 16.72 (>= 10 dB); S11 -9.58 (<= -8 dB); mid drop 0.121 (>= 0.2 dB) | **miss: mid_bank_centres** | S21 16.75; S11 -8.43; mid drop 0.100 | **miss: mid_bank_centres** |
| ss_rcbcs_hot | sp_listen | S21 listen 15.34 (>= 6 dB) | met | S21 listen 15.33 | met |
| ss_rcbcs_hot | nf | NF 4.34 (<= 5 dB); bias NF 0.009 (<= 0.1 dB) | met | NF 4.47; bias NF 0.0086 | met |
| ss_rcbcs_hot | startup | err % 0.022 (<= 5 %) | met | err % 0.022 | met |
| ss_rcbcs_hot | stab | K min 3.38 (>= 1); Delta max 0.9976 (<= 1) | met | K min 3.19; Delta max 0.9976 | met |
| ss_rcbcs_hot | kick | rising 0 (<= 0); decay 1 (<= 1) | met | rising 0; decay 1 | met |
| ff_rcwcs_cold | op | Vds1 0.527 (>= 0.2 V); Vds2 0.682 (>= 0.4 V); Ioff 0.131 (<= 1 uA) | met | Vds1 0.527; Vds2 0.682; Ioff 0.131 | met |
| ff_rcwcs_cold | sp_full | S21 20.95 (>= 10 dB); S11 -12.89 (<= -8 dB); mid drop 0.286 (>= 0.2 dB) | met | S21 21.27; S11 -14.16; mid drop 0.374 | met |
| ff_rcwcs_cold | sp_listen | S21 listen 14.41 (>= 6 dB) | met | S21 listen 14.74 | met |
| ff_rcwcs_cold | nf | NF 2.73 (<= 5 dB); bias NF 0.0087 (<= 0.1 dB) | met | NF 2.85; bias NF 0.0084 | met |
| ff_rcwcs_cold | startup | err % 0.505 (<= 5 %) | met | err % 0.494 | met |
| ff_rcwcs_cold | stab | K min 3.10 (>= 1); Delta max 0.9947 (<= 1) | met | K min 2.92; Delta max 0.9947 | met |
| ff_rcwcs_cold | kick | rising 0 (<= 0); decay 1 (<= 1) | met | rising 0; decay 1 | met |
| ff_rcwcs_hot | op | Vds1 0.518 (>= 0.2 V); Vds2 0.657 (>= 0.4 V); Ioff 0.449 (<= 1 uA) | met | Vds1 0.518; Vds2 0.657; Ioff 0.449 | met |
| ff_rcwcs_hot | sp_full | S21 21.38 (>= 10 dB); S11 -14.19 (<= -8 dB); mid drop 0.185 (>= 0.2 dB) | **miss: mid_bank_centres** | S21 21.69; S11 -15.50; mid drop 0.256 | met |
| ff_rcwcs_hot | sp_listen | S21 listen 16.39 (>= 6 dB) | met | S21 listen 16.69 | met |
| ff_rcwcs_hot | nf | NF 3.53 (<= 5 dB); bias NF 0.0097 (<= 0.1 dB) | met | NF 3.66; bias NF 0.0093 | met |
| ff_rcwcs_hot | startup | err % 0.443 (<= 5 %) | met | err % 0.433 | met |
| ff_rcwcs_hot | stab | K min 3.09 (>= 1); Delta max 0.9956 (<= 1) | met | K min 2.91; Delta max 0.9955 | met |
| ff_rcwcs_hot | kick | rising 0 (<= 0); decay 1 (<= 1) | met | rising 0; decay 1 | met |


Worst figure of each row over the eight crossings (run A / run B), against its limit:
S21 16.72 / 16.75 dB (>= 10, ss_rcbcs_hot); NF 4.34 / 4.47 dB (<= 5, ss_rcbcs_hot); S11 -9.58 / -8.43 dB
(<= -8, ss_rcbcs_hot); S21 listen 13.62 / 13.56 dB (>= 6, ss_rcbcs_cold); K 2.95 / 2.76 (>= 1,
ss_1v32_hot); Delta 0.9976 / 0.9976 (<= 1, ss_rcbcs_hot); start-up error 0.59 / 0.57 % (<= 5,
ss_1v32_cold); bias NF 0.0097 / 0.0093 dB (<= 0.1); kick 0 rising steps and decay 1 at every crossing;
Vds1 0.234 V (>= 0.2, ss_rcbcs_hot); Vds2 0.624 V (>= 0.4, ff_1v08_hot); off current 0.449 uA (<= 1,
ff_rcwcs_hot); mid drop 0.121 / 0.100 dB (>= 0.2, ss_rcbcs_hot).

ss_rcbcs_hot, slow transistors with low resistors and capacitors at 85 C, is the worst case of S21, NF,
S11, Delta and M1 headroom, worse than any of the five corners (the README's table of commit 8c4a835 gives
17.44 dB S21 (sp_full), 3.87 dB NF, -10.73 dB S11 and 0.264 V Vds1 as the worst of the five).

## Misses

1. **mid_bank_centres at ss_rcbcs_hot** (project row of `signoff/lna.toml`, at least 0.2 dB): 0.121 dB in
   run A, 0.100 dB in run B. S21 at 4.4 GHz over cmid 0..7 at cin 0, run B: 16.32, 16.49, 16.65, 16.75,
   16.82, 16.83, 16.80, 16.73 dB (run A: 16.34 ... 16.76 at codes 4-5, 16.64 at 7). The peak is inside the
   bank (code 5) but near its top end and flat: the small (bcs) capacitors tune the d1 tank high, so the
   bank needs most of its capacitance. The chosen code 3 loses 0.08 dB to the best code; S21 itself meets
   its row by 6.7 dB.
2. **mid_bank_centres at ff_rcwcs_hot**, run A only: 0.185 dB. S21 over cmid 0..7: 21.26, 21.41, 21.45,
   21.38, 21.11, 20.85, 20.44, 20.05 dB; the peak at code 2, near the low end (large wcs capacitors tune the
   tank low). In run B (wire loads removed, cap_cmim terminals reordered) S21 rose by 0.2-0.3 dB at every
   code and the row is met: 0.256 dB
   (21.48 at code 0, 21.73 at code 2).

Near misses, met: S11 at ss_rcbcs_hot -8.43 dB in run B (0.43 dB inside -8; -9.58 dB in run A), and
S11 at ss_rcbcs_cold -9.21 dB in run B: at both, the codes borrowed from ss_cold and ss_hot (chosen with
wcs capacitors) miss the trim rule's -10 dB aim. NF at ss_rcbcs_hot 4.47 dB in run B (0.53 dB inside 5).
M1 headroom at ss_rcbcs_hot 0.234 V (34 mV inside 0.2 V).

Nothing was mended here: each miss goes to the lead, to be mended, kept as a row of `signoff/lna.toml`
(for example with `at = {vdd = [1.08, 1.32]}`) or listed in `signoff/pending` with its figure.

## On the extracted core

The crossings run once more, with the same eight corners and benches, on the extracted core, once
signoff/lna.toml's lna_core carries its layout key and `make trim` has re-trimmed on that netlist; their
lines are added here then.
