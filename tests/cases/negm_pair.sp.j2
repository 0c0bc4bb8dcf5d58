negative-gm pair of {{ block }} alone at {{ corner }}, tail {{ current }} A
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temperature }}

* drains and gates at vdd, driven differentially
Vp p 0 dc {{ vdd }} ac 0.5
Vn n 0 dc {{ vdd }} ac -0.5

Xnegp p n tail2 0 sg13_lv_nmos w={{ negm_width }}u l={{ negm_length }}u ng={{ negm_fingers }}
Xnegn n p tail2 0 sg13_lv_nmos w={{ negm_width }}u l={{ negm_length }}u ng={{ negm_fingers }}
Itail2 tail2 0 {{ current }}

.control
ac lin 1 {{ f0 }} {{ f0 }}
let gneg = real(i(Vp)-i(Vn))/2
print gneg
.endc
.end
