negative-gm pair of tank2g4, small-signal differential conductance against tail current, ss_hot
.lib cornerMOSlv.lib mos_ss

* first-cut pair of 8 fingers of 2 um, the netlist that the second review ran
.subckt tank2g4_negm outp outn tail vss
XM1 outp outn tail vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XM2 outn outp tail vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
.ends tank2g4_negm
.temp 125

.param vdd=1.08
Xpair outp outn tail 0 tank2g4_negm
Vp outp 0 dc {vdd} ac 0.5
Vn outn 0 dc {vdd} ac -0.5
Itail tail 0 1m

* the top code gives 1.4 mA at the nominal reference and 0.9 of it here
.control
set num_threads=1
foreach itail 0.4m 1.26m 1.56m 2.0m 2.5m
  alter Itail dc = $itail
  ac lin 1 1meg 1meg
  let gneg = real((i(Vn) - i(Vp)) / 2)
  echo "itail = $itail"
  print gneg
end
.endc
.end
