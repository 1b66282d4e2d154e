{% import "guess.j2" as guess %}
{# The trim search that every bench of the filter starts with, and the chosen code's pins #}
{% macro search(state, codes, bits, points, start, stop, reference_hz, stopband_hz, none_hz, aim_hz, output="v(outp) - v(outn)") %}
let vdd_level = @vdd[dc]
set vdd_level = "$&vdd_level"
{% for code in codes %}

* code {{ code }}
{% for b in range(bits) %}
alter vtrim{{ b }} dc = {{ "$vdd_level" if (code // 2 ** b) % 2 else "0" }}
{% endfor %}
{{ guess.solve(state, "ac dec %s %s %s" % (points, start, stop), back=1) }}
let gain = db({{ output }})
meas ac ref_c{{ code }} find gain at={{ reference_hz }}
meas ac stop_c{{ code }} find gain at={{ stopband_hz }}
let level = ref_c{{ code }} - 3
let f3db_c{{ code }} = {{ none_hz }}
meas ac f3db_c{{ code }} when gain=level fall=1
set f3db_c{{ code }} = "$&f3db_c{{ code }}"
set ref_c{{ code }} = "$&ref_c{{ code }}"
set stop_c{{ code }} = "$&stop_c{{ code }}"
{% endfor %}

* the code closest to the aim
set code = 0
let miss = abs($f3db_c0 - {{ aim_hz }})
{% for code in codes[1:] %}
if abs($f3db_c{{ code }} - {{ aim_hz }}) < miss
  let miss = abs($f3db_c{{ code }} - {{ aim_hz }})
  set code = {{ code }}
end
{% endfor %}
{%- endmacro %}
{% macro chosen(codes, bits) %}
{% for code in codes %}
if $code = {{ code }}
  let f3db_hz = $f3db_c{{ code }}
{% for b in range(bits) %}
  alter vtrim{{ b }} dc = {{ "$vdd_level" if (code // 2 ** b) % 2 else "0" }}
{% endfor %}
end
{% endfor %}
{%- endmacro %}
