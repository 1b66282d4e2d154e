* gm/ID tables of {{ model }} at {{ corner.name }} ({{ corner.process }}, {{ corner.temp }} C)
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ corner.temp }}

* Source at 0; a pfet runs on negative gate and drain voltages with its body above the source
vg g 0 0
vd d 0 {{ sign * grid.vds[0] }}
vb b 0 0
{% for device in devices %}
x{{ device.name }} d g 0 b {{ model }} w={{ device.w }} l={{ device.l }} nf=1
{% endfor %}

.control
set filetype=binary
save v(g) v(d){% for device in devices %}{% for q in quantities %} @m.x{{ device.name }}.m{{ model }}[{{ q }}]{% endfor %}{% endfor %}

{% for vsb in grid.vsb %}
alter vb dc = {{ -sign * vsb }}
dc vg 0 {{ sign * grid.vgs[-1] }} {{ sign * grid.vgs_step }} vd {{ sign * grid.vds[0] }} {{ sign * grid.vds[-1] }} {{ sign * grid.vds_step }}
write vsb{{ loop.index0 }}.raw
{% endfor %}
echo "TABLES DONE"
.endc
.end
