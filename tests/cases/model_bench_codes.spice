* tests/model_bench.test: trim codes in trim/codes.spice's form, typed in, every row's codes different so
* that a parser that takes the wrong arm (or always the last) reads other codes. Row 5 is the last arm.
.param trim_row = 1
.param cin_full    = {trim_row == 1 ? 1 : trim_row == 2 ? 2 : trim_row == 3 ? 3 : trim_row == 4 ? 4 : 5}
.param cmid_full   = {trim_row == 1 ? 7 : trim_row == 2 ? 6 : trim_row == 3 ? 5 : trim_row == 4 ? 4 : 3}
.param cin_listen  = {trim_row == 1 ? 0 : trim_row == 2 ? 1 : trim_row == 3 ? 0 : trim_row == 4 ? 1 : 0}
.param cmid_listen = {trim_row == 1 ? 2 : trim_row == 2 ? 2 : trim_row == 3 ? 6 : trim_row == 4 ? 6 : 7}
