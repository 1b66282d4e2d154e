{% import "guess.j2" as guess %}
* block_ac: AC response of rxlpf at trim code {{ code }}
* A plain ngspice deck: the runner supplies the models, the cells, the temperature and {vdd}.
* The trim pins sit at the code's levels, and the differential gain in dB is written to {{ data }}.
vdd avdd 0 {vdd}
vss avss 0 0
vsub vsub 0 0

* input common mode from vcm through a unity buffer, 1 V differential
ebuf cm 0 vcm 0 1
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180
{% for b in range(bits) %}
vtrim{{ b }} trim{{ b }} 0 dc {{ "{vdd}" if (code // 2 ** b) % 2 else "0" }}
{% endfor %}
xdut inp inn outp outn vcm{% for b in range(bits) %} trim{{ b }}{% endfor %} avdd avss vsub rxlpf
clp outp avss {{ load_f }}
cln outn avss {{ load_f }}
{{ guess.source_stepping() }}
.control
set num_threads=1
ac dec {{ points }} {{ start }} {{ stop }}
let gain = db(v(outp) - v(outn))
wrdata {{ data }} gain
echo {{ done }}
.endc
.end
