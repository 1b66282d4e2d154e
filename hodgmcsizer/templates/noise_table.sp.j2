* Drain noise of {{ model }} at {{ corner.name }} ({{ corner.process }}, {{ corner.temp }} C)
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ corner.temp }}

* Every drain on one held node; its current, through a 1 ohm transresistance, is the output
vd d 0 {{ sign * vds[0] }}
hout o 0 vd 1
{% for vgs in gates %}
vg{{ loop.index0 }} g{{ loop.index0 }} 0 dc {{ sign * vgs }}{{ " ac 1" if loop.first else "" }}
{% endfor %}
{% for device in devices %}
{% for vgs in gates %}
x{{ device.name }}g{{ loop.index0 }} d g{{ loop.index0 }} 0 0 {{ model }} w={{ device.w }} l={{ device.l }} nf=1
{% endfor %}
{% endfor %}

.control
set filetype=binary
{% for value in vds %}
alter vd dc = {{ sign * value }}
noise v(o) vg0 lin 2 {{ low }} {{ high }} 1
write noise{{ loop.index0 }}.raw
{% endfor %}
echo "NOISE TABLE DONE"
.endc
.end
