* rxlpf_bias alone at {{ corner.describe() }}, written by hodgmcsizer
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ corner.temp }}
{{ cell }}
vdd avdd 0 {{ corner.vdd }}
vss avss 0 0
iout 0 vcm dc 0 ac 1
xbias vbn vcm avdd avss rxlpf_bias

.control
set num_threads=1
op
{% for name, expression in figures.items() %}
let f_{{ name }} = {{ expression }}
echo "{{ name }} = $&f_{{ name }}"
{% endfor %}
ac lin 1 {{ rout_hz }} {{ rout_hz }}
let vcm_rout = mag(v(vcm))
echo "vcm_rout = $&vcm_rout"
echo "{{ done }}"
.endc
.end
