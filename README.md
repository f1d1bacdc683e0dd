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

RESULTS_TABLE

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

`make sim BENCH=nf CORNER=ss_hot` runs one bench at one corner while designing. `.ci/run` calls `make test`.
