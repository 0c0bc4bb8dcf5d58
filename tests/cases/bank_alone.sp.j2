tank2g4_bank alone at {{ corner.name }}, fcode {{ code }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerCAP.lib cap_{{ corner.capacitor }}
.lib cornerRES.lib res_{{ corner.resistor }}
.temp {{ "%g" | format(corner.temperature) }}
.include {{ netlist }}

Vp outp 0 dc 0 ac 0.5
Vn outn 0 dc 0 ac 0.5 180
{%- for bit in range(bits) %}
Vf{{ bit }} fcode{{ bit }} 0 {{ "%g" | format(vdd if (code // 2 ** bit) % 2 else 0) }}
{%- endfor %}
Xbank outp outn{% for bit in range(bits) %} fcode{{ bit }}{% endfor %} 0 {{ cell }}

.control
ac lin 1 {{ "%g" | format(frequency) }} {{ "%g" | format(frequency) }}
let admittance = -i(Vp)
let conductance = real(admittance)
let capacitance = imag(admittance) / (2 * pi * {{ "%g" | format(frequency) }})
print conductance capacitance
.endc
.end
