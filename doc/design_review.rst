Design review: cases from the second review of the plan
=========================================================

The cases below came from a second reading of the plan and the specification. Each was tried with the
shortest simulation that shows it; the cases that held for the plan are entered here, with what the
design does about them and the row that keeps them.

Case 1: bank_mid beside the bypass cannot re-centre the interstage gain
-------------------------------------------------------------------------

Held for the plan. With bank_mid from the shared node sh to vss, in parallel with Cbyp, more capacitance
only holds M2's source closer to ground, so S21 rises with the code and has no peak inside the bank's range.
Run: a scratch copy of the schematic with bank_mid moved to sh (units 11.5 um, 0.2 pF; Cbyp one 3.76 pF
unit; Lint 1.6 nH), bench sp_full at tt: S21 at 4.4 GHz over cmid 0 to 7 rose monotonically from 19.72 to
20.24 dB, so a trim that takes the highest S21 would pick code 7 at every corner.

What the design does: bank_mid is connected from M1's drain d1 to vss, so it tunes the d1 tank itself. The
d1 tank turned out to have a Q near 2 (M1, with no cascode, at Vds near 0.3 V: its output resistance and its
Cgd feedback through the matched input load d1 to about 60 ohm), so a bank of +-9 % of the d1 capacitance
still moved the gain by only 0.05 dB. The bank now spans about +-20 % (8 um units, 97 fF), with Lint 1.2 nH,
and the gain peaks inside the code range at every corner (0.23 to 0.69 dB above the better end, sp_full
at the five corners).

Row: ``mid_bank_centres`` in ``signoff/lna.toml``: the best S21 over the cmid codes at the corner's chosen
cin, less the better of codes 0 and 7, at least 0.2 dB at every corner (figure sp_full.mid_edge_drop_db).

Case 2: the kick bench can report decay while an internal oscillation grows
-------------------------------------------------------------------------------

Held for the plan's measurement (the envelope of rfout late over early): a mode that grows with a 50 ns
time constant under 20 mV of ordinary ringing (0.4 ns time constant) reads a ratio of 0.14, a pass.
Run: the tcltest case of tools/kick.tcl built from these numbers (tests/kick.test).

What the design does: tools/kick.tcl starts its first window 8 ns after the kick (20 ring time constants),
takes the envelope in 2 ns windows to 60 ns with each window's mean removed, and requires it to keep falling
from window to window down to a 10 uV floor; the kick bench runs both ranges and the four extreme code
pairs, with an input step and a supply step together, at a 8 ps step.

Rows: ``kick_rising`` (window steps that rose above the floor, at most 0) and ``kick_decay`` (last window
over the first, floored, at most 1) in ``signoff/lna.toml``.
