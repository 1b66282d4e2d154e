* rxlpf_core: leapfrog ladder of {{ wired|length }} transconductors and {{ nodes|length }} load cells, written by hodgmcsizer
* Each load cell's amplifier output drives its own steered gates through the net cmK; the replica
* sets the fixed loads' gate line vbp.
.subckt rxlpf_core inp inn{% for k, p, n, cm in nodes %} {{ p }} {{ n }}{% endfor %} vcm vbn avdd avss
{% for unit, w in wired %}
{{ unit.name }} {{ w.inp }} {{ w.inn }} {{ w.outp }} {{ w.outn }} vbn avss {{ unit.cell }}
{% endfor %}
{% for k, p, n, cm in nodes %}
xload{{ k }} {{ p }} {{ n }} vcm {{ cm }} {{ cm }} {{ gate_line }} vbn avdd avss rxlpf_load{{ k }}
{% endfor %}
xreplica vcm {{ gate_line }} vbn avdd avss rxlpf_replica
.ends
