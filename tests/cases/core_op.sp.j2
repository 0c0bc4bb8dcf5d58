tank2g4_core at {{ corner.name }}, every qcode leg on, spiral as an ideal R-L
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerCAP.lib cap_{{ corner.capacitor }}
.lib cornerRES.lib res_{{ corner.resistor }}
.temp {{ "%g" | format(corner.temperature) }}
.include {{ negm }}
.include {{ core }}

Vdd vdd 0 {{ "%g" | format(vdd) }}
Ibias vdd ibias {{ "%g" | format(reference) }}
Vinp inp 0 {{ "%g" | format(vcm) }}
Vinn inn 0 {{ "%g" | format(vcm) }}
Rp vdd tap_p {{ "%g" | format(resistance / 2) }}
Lp tap_p outp {{ "%g" | format(inductance / 2) }}
Rn vdd tap_n {{ "%g" | format(resistance / 2) }}
Ln tap_n outn {{ "%g" | format(inductance / 2) }}
{%- for bit in range(fbits) %}
Vf{{ bit }} fcode{{ bit }} 0 0
{%- endfor %}
{%- for bit in range(qbits) %}
Vq{{ bit }} qcode{{ bit }} 0 {{ "%g" | format(vdd) }}
{%- endfor %}
Xcore inp inn outp outn ibias{% for bit in range(fbits) %} fcode{{ bit }}{% endfor %}{% for bit in range(qbits) %} qcode{{ bit }}{% endfor %} vdd 0 {{ cell }}

.control
op
let input_tail = @n.xcore.xbias.xm2.nsg13_lv_nmos[ids]
let negm_tail = @n.xcore.xbias.xm3.nsg13_lv_nmos[ids]{% for bit in range(qbits) %} + @n.xcore.xbias.xml{{ bit }}.nsg13_lv_nmos[ids]{% endfor %}
print input_tail negm_tail
{%- for name in mirrors %}
let margin_{{ name }} = @n.xcore.xbias.{{ name }}.nsg13_lv_nmos[vds] - @n.xcore.xbias.{{ name }}.nsg13_lv_nmos[vdss]
print margin_{{ name }}
{%- endfor %}
.endc
.end
