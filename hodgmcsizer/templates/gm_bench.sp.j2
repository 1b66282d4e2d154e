* rxlpf_gm {{ analysis }} bench at {{ corner }}
.lib {{ lib }} {{ corner }}
.include {{ netlist }}
.option temp={{ temp }}

* Differential drive about the common mode, outputs held at the common mode
vcm cm 0 {{ vcm }}
vdiff dp 0 dc 0 ac 1
eip inp cm dp 0 0.5
ein inn cm dp 0 -0.5
voutp outp 0 {{ vcm }}
voutn outn 0 {{ vcm }}

* Tail reference, one finger for each tail finger
iref 0 vbn {{ iref }}
{% for i in range(s.tail_nf) %}
xref{{ i }} vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={{ s.tail_w }} l={{ s.tail_l }} nf=1
{% endfor %}

xdut inp inn outp outn vbn 0 rxlpf_gm
{% if analysis == "noise" %}

* Differential output current as a voltage, 1 ohm a side
hn od mid voutn 1
hp mid 0 voutp -1
{% endif %}

.control
set num_threads=1
{% if analysis == "op" %}
op
{% if probes %}
let gm_pair = {% for i in range(s.pair_units) %}{{ " + " if i else "" }}@m.xdut.xm1{{ suffix[i] }}.msky130_fd_pr__nfet_01v8_lvt[gm]{% endfor %}

let gmb_pair = {% for i in range(s.pair_units) %}{{ " + " if i else "" }}@m.xdut.xm1{{ suffix[i] }}.msky130_fd_pr__nfet_01v8_lvt[gmbs]{% endfor %}

let id_pair = {% for i in range(s.pair_units) %}{{ " + " if i else "" }}@m.xdut.xm1{{ suffix[i] }}.msky130_fd_pr__nfet_01v8_lvt[id]{% endfor %}

let vgs_pair = v(inp) - v(xdut.sa)
print gm_pair
print gmb_pair
print id_pair
print vgs_pair
{% endif %}
let vds_tail = v(xdut.sa)
print vds_tail
dc vdiff -0.002 0.002 0.002
let gm_cell = (i(voutp)[2] - i(voutp)[0]) / 0.004
print gm_cell

* Outputs moved apart by 4 mV, inputs at rest
alter voutp dc = {{ vcm + 0.002 }}
alter voutn dc = {{ vcm - 0.002 }}
op
let iout_high = i(voutp)
print iout_high
alter voutp dc = {{ vcm - 0.002 }}
alter voutn dc = {{ vcm + 0.002 }}
op
let iout_low = i(voutp)
print iout_low
{% elif analysis == "transfer" %}
dc vdiff {{ -span }} {{ span }} {{ step }}
let voutp_current = i(voutp)
let voutn_current = i(voutn)
wrdata transfer.txt voutp_current voutn_current v(xdut.sa) v(xdut.sb)
{% elif analysis == "noise" %}
noise v(od) vdiff lin 2 {{ white_hz * 0.999 }} {{ white_hz * 1.001 }} 1
setplot noise2
let noise_white = inoise_total / sqrt({{ white_hz * 0.002 }})
print noise_white
noise v(od) vdiff lin 2 {{ low_hz - 10 }} {{ low_hz + 10 }} 1
setplot noise4
let noise_low = inoise_total / sqrt(20)
print noise_low
{% endif %}
echo "GM_BENCH DONE"
.endc
.end
