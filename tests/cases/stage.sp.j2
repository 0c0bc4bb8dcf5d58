stage of {{ block }} at {{ corner }}, {{ analysis }}
.lib cornerMOSlv.lib mos_{{ process }}
.include {{ library }}
.param rsh_topmetal2 = {{ rsh2 }}
.param rsh_topmetal1 = {{ rsh1 }}
.temp {{ temperature }}

Vdd vdd 0 {{ vdd }}
Vcm vcm 0 {{ vcm }}

* differential input split about vcm by noiseless sources
Vin vin 0 dc 0 ac 1{% if analysis == "tran" %} sin(0 {{ amplitude }} {{ f0 }}){% endif %}
Einp inp vcm vin 0 0.5
Einn inn vcm vin 0 -0.5

* input network
Ccorp inp gp {{ ccor }}
Ccorn inn gn {{ ccor }}
Rcorp gp vcm {{ rcor }}
Rcorn gn vcm {{ rcor }}

* input pair
Xinp outp gp tail1 0 sg13_lv_nmos w={{ input_width }}u l={{ input_length }}u ng={{ input_fingers }}
Xinn outn gn tail1 0 sg13_lv_nmos w={{ input_width }}u l={{ input_length }}u ng={{ input_fingers }}
Itail1 tail1 0 {{ input_tail }}

* negative-gm pair
Xnegp outp outn tail2 0 sg13_lv_nmos w={{ negm_width }}u l={{ negm_length }}u ng={{ negm_fingers }}
Xnegn outn outp tail2 0 sg13_lv_nmos w={{ negm_width }}u l={{ negm_length }}u ng={{ negm_fingers }}
Itail2 tail2 0 {{ steps[0].current }}

* tank with its wiring, bank loss and retuning capacitance
Xspiral la vdd lb 0 inductor3 w={{ w }}u s={{ s }}u d={{ d }}u nr_r={{ turns }}
Rwirep la outp {{ wiring / 2 }}
Rwiren lb outn {{ wiring / 2 }}
Rbank outp outn {{ bank }}
Cadded outp outn {{ steps[0].added }}

.control
{% if analysis == "ac" -%}
{% for step in steps -%}
alter Itail2 dc = {{ step.current }}
alter Cadded = {{ step.added }}
ac lin {{ points }} {{ fstart }} {{ fstop }}
wrdata response{{ loop.index0 }}.txt v(outp,outn)
{% endfor -%}
{% elif analysis == "gate" -%}
ac lin 1 {{ f0 }} {{ f0 }}
let divider = mag(v(gp,gn))
print divider
{% elif analysis == "noise" -%}
noise v(outp,outn) Vin lin 1 {{ f0 }} {{ f0 }}
let input_noise = inoise_spectrum
print input_noise
{% elif analysis == "tran" -%}
tran {{ timestep }} {{ stop }} 0 {{ timestep }}
let out = v(outp)-v(outn)
linearize out
wrdata out.txt out
{% endif -%}
.endc
.end
