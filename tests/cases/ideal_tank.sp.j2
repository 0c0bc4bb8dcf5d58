ideal differential tank {{ name }}, {{ "with" if highpass else "without" }} the correcting high-pass
.param l={{ l }} rs={{ rs }} c={{ c }} gm={{ gm }} gneg={{ gneg }}

Vdd vdd 0 1.2
Vinp inp 0 dc 0 ac 0.5
Vinn inn 0 dc 0 ac 0.5 180

{% if highpass %}
* rcor ccor = {{ rcor * ccor }}
Ccorp inp gatep {{ ccor }}
Rcorp gatep 0 {{ rcor }}
Ccorn inn gaten {{ ccor }}
Rcorn gaten 0 {{ rcor }}
{% else %}
Rgatep inp gatep 0
Rgaten inn gaten 0
{% endif %}

* differential output current gm v(gatep, gaten) into outp
Gin outn outp gatep gaten {gm}

L1 outp tapp {l/2}
R1 tapp vdd {rs/2}
L2 outn tapn {l/2}
R2 tapn vdd {rs/2}
C1 outp outn {c}

* gneg v(outp, outn) returned to outp
Gneg outn outp outp outn {gneg}

.control
ac lin {{ points }} {{ fstart }} {{ fstop }}
wrdata peak.txt v(outp,outn)
ac lin 1 {{ flow }} {{ flow }}
wrdata low.txt v(outp,outn)
.endc
.end
