* Trim codes of each corner, selected by the corner's trim_row (1 tt, 2 ss_cold, 3 ss_hot, 4 ff_cold,
* 5 ff_hot): cin_full cmid_full for the full range, cin_listen cmid_listen for the listen range.
* Hand-chosen for now: one pair per range, used at every corner, from a short sweep at tt on the schematic
* (signoff sim signoff/lna.toml sp_full --corner tt --at code_in=0,...,7, whose cmid sweep gave the best
* S21 at cmid 3, with the deepest S11 of the cin sweep at cin 3). The listen range takes the same pair for
* now. The trim search (make trim, not
* built yet) will write this file from a sweep at every corner and mark it as generated.
.param trim_row = 1
.param cin_full    = {trim_row == 1 ? 3 : trim_row == 2 ? 3 : trim_row == 3 ? 3 : trim_row == 4 ? 3 : 3}
.param cmid_full   = {trim_row == 1 ? 3 : trim_row == 2 ? 3 : trim_row == 3 ? 3 : trim_row == 4 ? 3 : 3}
.param cin_listen  = {trim_row == 1 ? 3 : trim_row == 2 ? 3 : trim_row == 3 ? 3 : trim_row == 4 ? 3 : 3}
.param cmid_listen = {trim_row == 1 ? 3 : trim_row == 2 ? 3 : trim_row == 3 ? 3 : trim_row == 4 ? 3 : 3}
