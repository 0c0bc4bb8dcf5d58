input common-mode generator of {{ block }} at {{ corner.name }}, {{ "%g" | format(vdd) }} V
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerRES.lib res_{{ resistor_corner }}
.temp {{ "%g" | format(corner.temperature) }}

Vdd vdd 0 {{ "%g" | format(vdd) }}
Xtop vdd vcm vss rppd w={{ "%g" | format(width_um) }}u l={{ "%g" | format(top_um) }}u b=0
Xreplica vcm vcm shift vss {{ device }} w={{ "%g" | format(replica_width_um) }}u l={{ "%g" | format(replica_length_um) }}u ng={{ replica_fingers }}
Xbottom shift vss vss rppd w={{ "%g" | format(width_um) }}u l={{ "%g" | format(bottom_um) }}u b=0
Vss vss 0 0

.control
op
let vcm = v(vcm)
let shift = v(shift)
let current = -i(Vdd)
print vcm shift current
.endc
.end
