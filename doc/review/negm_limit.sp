negative-gm pair of tank2g4, fundamental current at 0.45 V differential swing, tt
.lib cornerMOSlv.lib mos_tt

* first-cut pair of 8 fingers of 2 um, the netlist that the second review ran
.subckt tank2g4_negm outp outn tail vss
XM1 outp outn tail vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XM2 outn outp tail vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
.ends tank2g4_negm
.temp 27

* tank nodes held at the centre-tap voltage with the swing of a Q of 25 at 100 mV input
.param vdd=1.2 swing=0.45 itail=0.4m
Xpair outp outn tail 0 tank2g4_negm
Vp outp 0 dc {vdd} sin({vdd} {swing/2} 2.4g)
Vn outn 0 dc {vdd} sin({vdd} {-swing/2} 2.4g)
Itail tail 0 {itail}

.control
set num_threads=1
tran 1p 10n 5n
let line = (i(Vn) - i(Vp)) / 2
fourier 2.4g line
meas tran line_peak max line from=5n to=10n
.endc
.end
