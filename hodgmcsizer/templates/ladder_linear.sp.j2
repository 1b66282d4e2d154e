* rxlpf ladder as a linear gm-C network at tt, for the check of the lcapy model; written by hodgmcsizer
* Each unit sinks Gm (v(inp) - v(inn)) from its outn and the opposite from its outp.
vip inp 0 dc 0 ac 0.5
vin inn 0 dc 0 ac 0.5 180
{% for unit, w, gm in wired %}
g{{ unit.name }}n {{ w.outn }} 0 {{ w.inp }} {{ w.inn }} {{ "%.12e" % gm }}
g{{ unit.name }}p {{ w.outp }} 0 {{ w.inn }} {{ w.inp }} {{ "%.12e" % gm }}
{% endfor %}
{% for k, p, n, c, g in nodes %}
c{{ k }}p {{ p }} 0 {{ "%.12e" % c }}
c{{ k }}n {{ n }} 0 {{ "%.12e" % c }}
r{{ k }}p {{ p }} 0 {{ "%.12e" % (1 / g) }}
r{{ k }}n {{ n }} 0 {{ "%.12e" % (1 / g) }}
{% endfor %}

.control
set num_threads=1
ac dec {{ points }} {{ start }} {{ stop }}
let gain = db(v({{ out[0] }}) - v({{ out[1] }}))
wrdata {{ data }} gain
echo {{ done }}
.endc
.end
