* rxlpf: receive channel-select filter, written by hodgmcsizer
* The core's last node is the output. vsub ties only to the outer guard ring, which the layout draws.
.subckt rxlpf inp inn outp outn vcm{% for b in range(bits) %} trim{{ b }}{% endfor %} avdd avss vsub
{{ core }} inp inn{% for p, n in core_nodes %} {{ p }} {{ n }}{% endfor %} vcm {{ bias_line }} avdd avss rxlpf_core
xbias {{ bias_line }} vcm avdd avss rxlpf_bias
xcaps{% for p, n in core_nodes %} {{ p }} {{ n }}{% endfor %}{% for b in range(bits) %} trim{{ b }}{% endfor %} avss rxlpf_caps
.ends
