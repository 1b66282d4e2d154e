* Passive spread at {{ corner.describe() }}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ corner.temp }}

.param probe_v = {{ p.probe_v }}
.param high_short_l = {{ p.high_short_l }}
.param high_long_l = {{ p.high_long_l }}
.param xhigh_short_l = {{ p.xhigh_short_l }}
.param xhigh_long_l = {{ p.xhigh_long_l }}
.param xhigh_bar_l = {{ p.xhigh_bar_l }}
.param pair_high_l = {{ p.pair_high_l }}
.param pair_xhigh_l = {{ p.pair_xhigh_l }}
.param mim_unit_um = {{ p.mim_unit_um }}
.param mim_plate_um = {{ p.mim_plate_um }}
.param switch_w = {{ p.switch_w }}
.param switch_l = {{ p.switch_l }}

* Resistor bars at two lengths, bodies grounded
vhs hs 0 {probe_v}
xhs hs 0 0 sky130_fd_pr__res_high_po_0p69 l={high_short_l}
vhl hl 0 {probe_v}
xhl hl 0 0 sky130_fd_pr__res_high_po_0p69 l={high_long_l}
vxs xs 0 {probe_v}
xxs xs 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={xhigh_short_l}
vxl xl 0 {probe_v}
xxl xl 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={xhigh_long_l}
vxb xb 0 {probe_v}
xxb xb 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={xhigh_bar_l}

* Bias resistor pair
vpair pa 0 {probe_v}
xph pa pm 0 sky130_fd_pr__res_high_po_0p69 l={pair_high_l}
xpx pm 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={pair_xhigh_l}

* MIM unit and plate
vunit cu 0 dc 0 ac 1
xunit cu 0 sky130_fd_pr__cap_mim_m3_1 w={mim_unit_um} l={mim_unit_um}
vplate cp 0 dc 0 ac 1
xplate cp 0 sky130_fd_pr__cap_mim_m3_1 w={mim_plate_um} l={mim_plate_um}

* Trim switch, on and off
vgate gon 0 {{ corner.vdd }}
vdon don 0 dc 0 ac 1
xon don gon 0 0 sky130_fd_pr__nfet_01v8_lvt w={switch_w} l={switch_l} nf=1
vdoff doff 0 dc 0 ac 1
xoff doff 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={switch_w} l={switch_l} nf=1

.control
op
let r_high_short = -v(hs) / i(vhs)
let r_high_long = -v(hl) / i(vhl)
let r_xhigh_short = -v(xs) / i(vxs)
let r_xhigh_long = -v(xl) / i(vxl)
let high_per_um = (r_high_long - r_high_short) / ({{ p.high_long_l }} - {{ p.high_short_l }})
let high_ends = r_high_short - {{ p.high_short_l }} * high_per_um
let xhigh_per_um = (r_xhigh_long - r_xhigh_short) / ({{ p.xhigh_long_l }} - {{ p.xhigh_short_l }})
let xhigh_ends = r_xhigh_short - {{ p.xhigh_short_l }} * xhigh_per_um
let r_xhigh_bar = -v(xb) / i(vxb)
let r_pair = -v(pa) / i(vpair)
let switch_gds = @m.xon.msky130_fd_pr__nfet_01v8_lvt[gds]
{% for name in ("r_high_short", "r_high_long", "r_xhigh_short", "r_xhigh_long", "high_per_um", "high_ends",
                "xhigh_per_um", "xhigh_ends", "r_xhigh_bar", "r_pair", "switch_gds") %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}

* Capacitance and switch resistance from the AC current at 1 MHz
ac lin 1 1e6 1e6
let c_unit = -imag(i(vunit)) / (2 * pi * frequency)
let c_plate = -imag(i(vplate)) / (2 * pi * frequency)
let switch_coff = -imag(i(vdoff)) / (2 * pi * frequency)
let switch_ron_ac = real(-1 / i(vdon))
let c_per_um2 = (c_plate / {{ p.mim_plate_um }} - c_unit / {{ p.mim_unit_um }}) / ({{ p.mim_plate_um }} - {{ p.mim_unit_um }})
let c_per_um = (c_unit / {{ p.mim_unit_um }} - c_per_um2 * {{ p.mim_unit_um }}) / 4
{% for name in ("c_unit", "c_plate", "switch_coff", "switch_ron_ac", "c_per_um2", "c_per_um") %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}

* Switch on-resistance as the slope about VDS = 0
dc vdon {{ -p.switch_step_v }} {{ p.switch_step_v }} {{ p.switch_step_v }}
let switch_ron = (v(don)[2] - v(don)[0]) / (i(vdon)[0] - i(vdon)[2])
echo "switch_ron = $&switch_ron"

* Bars at fixed temperatures, with the process and passives of the corner.
* The temperature option holds for the rest of the script, so these runs come last.
{% for temp in temps %}
option temp={{ temp }}
op
let r_high_long_{{ tag(temp) }} = -v(hl) / i(vhl)
let r_xhigh_bar_{{ tag(temp) }} = -v(xb) / i(vxb)
echo "r_high_long_{{ tag(temp) }} = $&r_high_long_{{ tag(temp) }}"
echo "r_xhigh_bar_{{ tag(temp) }} = $&r_xhigh_bar_{{ tag(temp) }}"
{% endfor %}
echo "{{ done }}"
.endc
.end
