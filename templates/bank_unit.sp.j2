bank unit of {{ block }} at {{ corner.name }}, {{ switch_fingers }} switch fingers
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerCAP.lib cap_{{ corner.capacitor }}
.lib cornerRES.lib res_{{ corner.resistor }}
.temp {{ "%g" | format(corner.temperature) }}

Vg gate 0 {{ "%g" | format(vdd) }}
Vd drain 0 0
Vs source 0 0
Xswitch drain gate source 0 {{ device }} w={{ "%g" | format(switch_fingers * finger_width_um) }}u l={{ "%g" | format(switch_length_um) }}u ng={{ switch_fingers }}
Vr bias 0 1
Xbias bias 0 0 rppd w={{ "%g" | format(bias.width_um) }}u l={{ "%g" | format(bias.length_um) }}u b=0
Xplate plate 0 cap_cmim w={{ "%g" | format(plate_um) }}u l={{ "%g" | format(plate_um) }}u
Xfixed fixed 0 cap_cmim w={{ "%g" | format(fixed.side_um) }}u l={{ "%g" | format(fixed.side_um) }}u

.control
op
let bias_ohm = -1 / i(Vr)
let plate_f = @c.xplate.c1[capacitance]
let fixed_f = @c.xfixed.c1[capacitance] * {{ 2 * fixed.count }}
print bias_ohm plate_f fixed_f
{%- for state, level in (("on", vdd), ("off", 0)) %}
alter Vg dc = {{ "%g" | format(level) }}
op
{%- for name in quantities %}
let {{ state }}_{{ name }} = @n.xswitch.nsg13_lv_nmos[{{ name }}]
{%- endfor %}
print{% for name in quantities %} {{ state }}_{{ name }}{% endfor %}
{%- endfor %}
.endc
.end
