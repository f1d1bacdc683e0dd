* Provant LNA: d2's source impedance and tone swing, both ranges, the corner's trim codes
* A -45 dBm tone (available from the 50 ohm source) at rfin, rfout into 50 ohm, pads 100 fF. At 4.4 GHz:
* the open-circuit swing at d2 (AC, linear at -45 dBm) and d2's impedance (1 A injected at d2, the
* tone off); then S21 again with 10 fF more at d2, the detector's loading budget (pdet_cin_delta).
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice
.include pins.spice
.param lsn = 0
.param cin  = {lsn > 0.5 ? cin_listen : cin_full}
.param cmid = {lsn > 0.5 ? cmid_listen : cmid_full}
.param cx = 1e-18
.param vemf = {sqrt(8*50*pow(10,-4.5)*1e-3)}
vdd  vdd 0 {vdd}
ren  vdd en 1k
xpins vdd listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_pins listen_on={lsn} code_in={cin} code_mid={cmid}
vsrc emf 0 dc 0 ac {vemf}
rsrc emf rfin 50
cpad1 rfin 0 100f
xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna
xbwin vss_in 0 bondwire n=2          $ the input loop's two ground bondwires, counted into Ls
cpad2 rfout 0 100f
rload rfout 0 50
iinj 0 xdut.d2 dc 0 ac 0
cx xdut.d2 0 {cx}
.control
let w = 2*pi*4.4e9
set r = full
foreach k 0 1
  if $k > 0
    set r = listen
    alterparam lsn = 1
    reset
  end
  op
  let a = v(xdut.d2)
  set d2dc = "$&a"
  ac lin 1 4.4e9 4.4e9
  let a = 1e3*mag(v(xdut.d2))
  set swing = "$&a"
  let a = db(2*v(rfout)/v(emf))
  set s21 = "$&a"
  alter @vsrc[acmag] = 0
  alter @iinj[acmag] = 1
  ac lin 1 4.4e9 4.4e9
  let a = real(v(xdut.d2))
  set zr = "$&a"
  let a = imag(v(xdut.d2))
  set zx = "$&a"
  alterparam cx = 10f
  reset
  ac lin 1 4.4e9 4.4e9
  let a = db(2*v(rfout)/v(emf)) - $s21
  set ds21 = "$&a"
  alterparam cx = 1e-18
  echo "d2dc_{$r}_v = $d2dc"
  echo "swing_{$r}_mv = $swing"
  echo "zr_{$r}_ohm = $zr"
  echo "zx_{$r}_ohm = $zx"
  echo "s21_{$r}_db = $s21"
  echo "ds21_10f_{$r}_db = $ds21"
end
.endc
