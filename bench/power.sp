Provant LNA: supply power after start-up, full and listen ranges
* Two LNAs, each on its own supply: one in full range, one in listen. Each supply ramps 0 to vdd in 1 us,
* en rises at 1 us; the supply current is averaged over 3 to 4 us, after settling.
* p_mw (full) and p_listen_mw, in mW; listen_ratio = listen current over full current.
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice
.include pins.spice
.param vdd=1.2
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd})
ven en_s 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_s en 1k
ren2 en_s enl 1k
* codes: full range on the first LNA, listen codes on the second, levels following their supplies
xpins vdd listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_pins listen_on=0 code_in={cin_full} code_mid={cmid_full}
xoff det_en az cmp_clk 0 search_off
xpinsl vddl listenl lcin0 lcin1 lcin2 lcmid0 lcmid1 lcmid2 lna_pins listen_on=1 code_in={cin_listen} code_mid={cmid_listen}
xoffl det_enl azl cmp_clkl 0 search_off
rsrc rfin 0 50
cpad1 rfin 0 100f
xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna
xbwin vss_in 0 bondwire n=2          $ the input loop's two ground bondwires, counted into Ls
cpad2 rfout 0 100f
rload rfout 0 50
rsrcl rfinl 0 50
cpad1l rfinl 0 100f
xdutl rfinl rfoutl vddl 0 vss_inl enl listenl lcin0 lcin1 lcin2 lcmid0 lcmid1 lcmid2 det_enl azl cmp_clkl cmp_outl lna
xbwinl vss_inl 0 bondwire n=2
cpad2l rfoutl 0 100f
rloadl rfoutl 0 50
.control
save i(vdd) i(vddl) v(vdd)
tran 1n 4u
meas tran ifull avg i(vdd) from=3u to=4u
meas tran ilisten avg i(vddl) from=3u to=4u
meas tran vsup avg v(vdd) from=3u to=4u
let p_mw = -ifull*vsup*1000
let p_listen_mw = -ilisten*vsup*1000
let listen_ratio = ilisten/ifull
print p_mw p_listen_mw listen_ratio
.endc
