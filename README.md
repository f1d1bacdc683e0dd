# Provant: a 4.4 GHz current-reused LNA on IHP SG13G2

Provant is a low-noise amplifier for the 4.4 GHz receive path of a multiband radio transceiver, built on
IHP SG13G2 with sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -20 to 85 C). Two common-source NMOS stages are
stacked on one current (current reuse). Two 3-bit switched cap_cmim banks re-centre the match and the gain
against process, supply and temperature: bank_gs (gate to source of the first stage) moves the input
resonance, bank_mid (at the first stage's drain) moves the interstage resonance. Their codes are pins. A
range pin selects full performance or a low-power listen range at about a third of the current.

The specification is held by the sign-off command `signoff` (see below) against the locked limits in
`signoff/lna.limits.toml`. Every open item stands in `signoff/pending`.

## Block diagram

```
 vdd ----------+------------------------------------------------------------+
             [Lout]                                                         |
               | d2                     vg2 = 0.9 vdd (rppd divider, en-gated, RC-filtered)
 rfout <-Ctap1-+ M2 -- g2 <-- Rb2 -- vg2                                    |
   |           | source = sh                 biasgen: beta multiplier + start-up, en;
 Ctap2         +-- Cbyp -- vss               3 output units (full) or 1 (listen)
   |         [Lint]      Cc (d1 to g2)       biasdist: M1 mirror diode, RC filter (vg1)
  vss          | d1 --+---------+                   |
               |      bank_mid (3 bit) -- vss        |
 rfin -[Lg]- rfg - Cblk - g1 -| M1 <---- Rb1 --------+ vg1
                   bank_gs (3 bit, g1 to s1)
                              | s1
                            [Ls] -- vss      [ ]: lumped inductor (Q = 10 at 4.4 GHz), outside the drawn core
```

DC path: vdd, Lout, M2, sh, Lint, M1, Ls, vss: one current serves both stages.

| Block | File |
|---|---|
| top: core plus the four lumped inductors | `ip/lna.spice`, `models/inductor_q10.spice` |
| core (to be drawn): both stages, Cblk, Cc, Cbyp, taps, Rb1, Rb2, de-Q resistors, wire loads | `ip/lna_core.spice` |
| input trim bank, g1 to s1 | `ip/capbank_gs.spice` |
| interstage trim bank, d1 to vss | `ip/capbank_mid.spice` |
| control-pin inverter | `ip/ctl_inv.spice` |
| constant-gm bias generator with start-up, en, listen | `ip/biasgen.spice` |
| M1 mirror diode and filter, vg2 divider | `ip/biasdist.spice` |
| trim codes of each corner (hand-chosen for now) | `trim/codes.spice` |
| benches (plain ngspice decks) | `bench/*.sp` |
| measurement code (Tcl) and its tests | `tools/`, `tests/` |

## Results

Every figure below is from the **schematic** (lna_core simulated from its SPICE netlist; no layout is drawn
yet), over the corners tt, ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -20 C) and
ff_hot (1.32 V, 85 C), with 16 fixed-seed mismatch samples at tt where a row asks for them. The table is
signoff's own spec table (build/signoff/lna/spec/table.md), copied from `.ci/run` (`signoff run
signoff/lna.toml`) on a clean clone at commit 8c4a835, whose verdict was SIGNOFF OPEN: every row that is not met
(model_s21, no model yet) stands in `signoff/pending`. The trim codes are one hand-chosen pair per range,
the same at every corner (`trim/codes.spice`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole-circuit transient gain at 4.4 GHz, full range, typical | at least 10 | 19.827 | dB | tt | 19.827 | 19.827 | met on the schematic |
| whole-circuit transient gain at 4.4 GHz, full range, every corner | at least 10 | 17.03 | dB | ss_hot | 17.03 | 21.07 | met on the schematic |
| supply power, full range | at most 12 | 8.7388 | mW | tt | 8.7388 | 8.7388 | met on the schematic |
| S21 at 4.4 GHz, full range, after trim | at least 10 | 17.437 | dB | ss_hot | 17.437 | 21.453 | met on the schematic |
| noise figure at 4.4 GHz from .noise, 290 K source, full range, after trim | at most 5 | 3.8702 | dB | ss_hot | 2.7148 | 3.8702 | met on the schematic |
| S11 at 4.4 GHz, full range, after trim | at most -8 | -10.731 | dB | ss_cold | -15.369 | -10.731 | met on the schematic |
| S21 at 4.4 GHz, low-power listen range, after trim | at least 6 | 10.796 | dB | ss_cold | 10.796 | 16.956 | met on the schematic |
| least Rollett K from 0.1 to 20 GHz, both ranges, chosen and four extreme code pairs | at least 1 | 3.1223 |  | tt | 3.1223 | 3.3282 | met on the schematic |
| largest \|Delta\| from 0.1 to 20 GHz, both ranges, chosen and four extreme code pairs | at most 1 | 0.99711 |  | ff_hot | 0.99526 | 0.99711 | met on the schematic |
| bias current error 2 us after enable, after a 1 us supply ramp | at most 5 | 0.6755 | % | ss_cold | 0.019477 | 0.6755 | met on the schematic |
| noise figure added by the bias generator and its distribution, full range | at most 0.1 | 0.010504 | dB | ff_hot | 0.0086314 | 0.010504 | met on the schematic |
| S21 at 4.4 GHz, full range, over mismatch samples | at least 10 | 20.029 | dB | tt sample 13 | 20.029 | 20.478 | met on the schematic |
| bias current error 2 us after enable, over mismatch samples | at most 5 | 0.14894 | % | tt sample 13 | 0.13771 | 0.14894 | met on the schematic |
| largest \|S21 model - S21 transistors\| at 4.4 GHz, both ranges, chosen codes | at most 0.5 |  | dB |  |  |  | not measured |
| input third-order intercept, full range, typical | at least -10 | -10.997 | dBm | tt | -10.997 | -10.997 | missed on the schematic (stretch) |
| noise figure at 4.4 GHz, full range, typical | at most 3.5 | 3.1185 | dB | tt | 3.1185 | 3.1185 | met on the schematic (stretch) |
| window steps where rfout's envelope rose above the floor after a kick (internal stability) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| rfout's envelope in the last window over the first, after ordinary ringing (internal stability) | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| least M1 drain-source voltage, both ranges | at least 0.2 | 0.26361 | V | ss_hot | 0.26361 | 0.49595 | met on the schematic |
| least M2 drain-source voltage, both ranges | at least 0.4 | 0.67736 | V | ff_hot | 0.67736 | 0.71663 | met on the schematic |
| supply current with en = 0 | at most 1 | 0.43735 | uA | ff_hot | 0.0022675 | 0.43735 | met on the schematic |
| best S21 over the cmid codes less the better of codes 0 and 7 (an interior gain peak) | at least 0.2 | 0.22143 | dB | ff_hot | 0.22143 | 0.7573 | met on the schematic |

## Tools the project needs

- `signoff`, the project's sign-off command (installed on this machine, with ngspice 45 and the IHP SG13G2
  kit under `PDK_ROOT`). `signoff run signoff/lna.toml` runs every bench at every corner and mismatch
  sample and holds each figure to the specification. Its last line is the verdict: only **SIGNOFF PASS**
  is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
- Tcl 8.6 with tcllib (tcltest) for the measurement code; GNU make. `scripts/setup.sh` installs them from
  Debian's packages where they are missing.

## Commands

On a fresh machine, from the repository's root:

    make main     # set-up, then the main job: the whole-circuit transient at typical, printing gain_db
    make test     # set-up, the Tcl tests, signoff run on each configuration in signoff/, the pending list

`make sim BENCH=nf CORNER=ss_hot` runs one bench at one corner while designing. `.ci/run` calls `make test`;
on a clean clone at commit 8c4a835 with an empty HOME it took 377 s on an 8-core machine (not yet timed on
2 cores, where CI aims at 30 minutes).
