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
