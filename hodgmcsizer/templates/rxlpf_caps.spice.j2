* rxlpf_caps: node capacitors of both sides with the {{ bits }}-bit trim, written by hodgmcsizer
* Sizes in um. Each side has fixed plates and 2^b switched units on bit b; a unit's bottom plate
* goes to avss through its own nfet, whose gate is the bit.
.subckt rxlpf_caps{% for a in arrays %} n{{ a.node }}p n{{ a.node }}n{% endfor %}{% for b in range(bits) %} trim{{ b }}{% endfor %} avss
{% for a in arrays %}
* node {{ a.node }}: {{ a.plate_count }} plates of {{ a.plate_side }} um and units of {{ a.unit_side }} um a side
{% for side in ("p", "n") %}
{% for i in range(a.plate_count) %}
XF{{ a.node }}{{ side }}{{ i }} n{{ a.node }}{{ side }} avss sky130_fd_pr__cap_mim_m3_1 w={{ a.plate_side }} l={{ a.plate_side }}
{% endfor %}
{% for b in range(bits) %}
{% for j in range(2 ** b) %}
XU{{ a.node }}{{ side }}{{ b }}_{{ j }} n{{ a.node }}{{ side }} u{{ a.node }}{{ side }}{{ b }}_{{ j }} sky130_fd_pr__cap_mim_m3_1 w={{ a.unit_side }} l={{ a.unit_side }}
XW{{ a.node }}{{ side }}{{ b }}_{{ j }} u{{ a.node }}{{ side }}{{ b }}_{{ j }} trim{{ b }} avss avss sky130_fd_pr__nfet_01v8_lvt w={{ switch_w }} l={{ switch_l }} nf=1
{% endfor %}
{% endfor %}
{% endfor %}
{% endfor %}
.ends
