* rxlpf_core node admittance at {{ corner.describe() }}, written by hodgmcsizer
{% for line in models %}
{{ line }}
{% endfor %}
{% for path in includes %}
.include {{ path }}
{% endfor %}
.temp {{ corner.temp }}

* Supply, vcm and the inputs held at vcm
vdd avdd 0 {{ corner.vdd }}
vss avss 0 0
vcm vcm 0 {{ vcm }}
vip inp vcm dc 0 ac 0
vin inn vcm dc 0 ac 0

* Testbench bias reference: an ideal current into a diode of the tail's fingers
iref avss vbn {{ "%.6e" % tail_reference }}
{% for i in range(gm.tail_nf) %}
xrefn{{ i }} vbn vbn avss avss sky130_fd_pr__nfet_01v8_lvt w={{ gm.tail_w }} l={{ gm.tail_l }} nf=1
{% endfor %}

xcore inp inn{% for k, p, n in nodes %} {{ p }} {{ n }}{% endfor %} vcm vbn avdd avss rxlpf_core

* Fixed capacitance of every node side as cap_mim_m3_1 plates, bottom plate to avss
{% for k, p, n in nodes %}
{% for i in range(plates[k - 1].count) %}
xc{{ k }}p{{ i }} {{ p }} avss sky130_fd_pr__cap_mim_m3_1 w={{ plates[k - 1].side }} l={{ plates[k - 1].side }}
xc{{ k }}n{{ i }} {{ n }} avss sky130_fd_pr__cap_mim_m3_1 w={{ plates[k - 1].side }} l={{ plates[k - 1].side }}
{% endfor %}
{% endfor %}
cloadp {{ out[0] }} avss {{ load_f }}
cloadn {{ out[1] }} avss {{ load_f }}

* iinjK pushes its current into node K's p side and pulls it from the n side
{% for k, p, n in nodes %}
iinj{{ k }} {{ n }} {{ p }} dc 0 ac 0
{% endfor %}

* One node at a time: every node's differential voltage, real and imaginary, is a column of Z
.control
set num_threads=1
op
{% for k, p, n in nodes %}
let cm_error_n{{ k }} = (v({{ p }}) + v({{ n }})) / 2 - v(vcm)
print cm_error_n{{ k }}
{% endfor %}
{% for k, p, n in nodes %}
{% if not loop.first %}
alter iinj{{ loop.previtem[0] }} acmag = 0
{% endif %}
alter iinj{{ k }} acmag = {{ "%g" % amps }}
ac lin 1 {{ "%g" % hz }} {{ "%g" % hz }}
{% for j, pj, nj in nodes %}
let z_{{ j }}_{{ k }}_re = real(v({{ pj }}) - v({{ nj }})) / {{ "%g" % (2 * amps) }}
let z_{{ j }}_{{ k }}_im = imag(v({{ pj }}) - v({{ nj }})) / {{ "%g" % (2 * amps) }}
print z_{{ j }}_{{ k }}_re
print z_{{ j }}_{{ k }}_im
{% endfor %}
{% endfor %}
echo {{ done }}
.endc
.end
