* rxlpf_bias: constant-gm bias with start-up, the bias-mirror reference and the vcm replica, written by hodgmcsizer
* Sizes in um. The multiplier's nfets are the unit's pair device, its resistor the degeneration's kind.
.subckt rxlpf_bias vbn vcm avdd avss
* beta multiplier: the diode at ng, the ratioed device on the resistor string from rs, pfet mirror pg
{% for i in range(s.pair_fingers) %}
XM1_{{ i }} ng ng avss avss sky130_fd_pr__nfet_01v8_lvt w={{ s.pair_w }} l={{ s.pair_l }} nf=1
{% endfor %}
{% for i in range(s.pair_fingers * s.ratio) %}
XM2_{{ i }} pg ng rs avss sky130_fd_pr__nfet_01v8_lvt w={{ s.pair_w }} l={{ s.pair_l }} nf=1
{% endfor %}
{% for r in multiplier_string %}
{{ r.name }} {{ r.a }} {{ r.b }} avss {{ r.model }} l={{ r.l }}
{% endfor %}
{% for i in range(s.mirror_fingers) %}
XP1_{{ i }} ng pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w={{ s.mirror_w }} l={{ s.mirror_l }} nf=1
XP2_{{ i }} pg pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w={{ s.mirror_w }} l={{ s.mirror_l }} nf=1
{% endfor %}

* bias-mirror reference device: vbn of every tail
{% for i in range(s.mirror_fingers) %}
XP3_{{ i }} vbn pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w={{ s.mirror_w }} l={{ s.mirror_l }} nf=1
{% endfor %}
{% for i in range(s.reference_fingers) %}
XB{{ i }} vbn vbn avss avss sky130_fd_pr__nfet_01v8_lvt w={{ s.tail_w }} l={{ s.tail_l }} nf=1
{% endfor %}

* start-up: the sense device holds x low once ng conducts; while it does not, x turns the
* injector on, which pulls pg down
{% for i in range(s.pullup_count) %}
XU{{ i }} {{ "x" if i == s.pullup_count - 1 else "u%d" % (i + 1) }} avss {{ "avdd" if i == 0 else "u%d" % i }} avdd sky130_fd_pr__pfet_01v8_lvt w={{ s.pullup_w }} l={{ s.pullup_l }} nf=1
{% endfor %}
XS x ng avss avss sky130_fd_pr__nfet_01v8_lvt w={{ s.sense_w }} l={{ s.sense_l }} nf=1
XI pg x avss avss sky130_fd_pr__nfet_01v8_lvt w={{ s.inject_w }} l={{ s.inject_l }} nf=1

* vcm replica: the offset string from vcm to rg, a pair device at rg on a tail copy at rc,
* fed from the mirror; the copy has more fingers than the current fills, so it sits at its knee
{% for i in range(s.mirror_fingers) %}
XP4_{{ i }} vcm pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w={{ s.mirror_w }} l={{ s.mirror_l }} nf=1
{% endfor %}
{% for r in offset_string %}
{{ r.name }} {{ r.a }} {{ r.b }} avss {{ r.model }} l={{ r.l }}
{% endfor %}
{% for i in range(s.pair_fingers) %}
XQ{{ i }} rg rg rc avss sky130_fd_pr__nfet_01v8_lvt w={{ s.pair_w }} l={{ s.pair_l }} nf=1
{% endfor %}
{% for i in range(s.copy_fingers) %}
XK{{ i }} rc vbn avss avss sky130_fd_pr__nfet_01v8_lvt w={{ s.tail_w }} l={{ s.tail_l }} nf=1
{% endfor %}
XC vcm avss sky130_fd_pr__cap_mim_m3_1 w={{ s.decap_side }} l={{ s.decap_side }}
.ends
