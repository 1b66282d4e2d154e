{% import "guess.j2" as guess %}
{% macro analysis(state) %}
{{ guess.solve(state, "ac lin 1 %s %s" % (hz, hz), back=1) }}
{% endmacro %}

  * supply gain at {{ hz }} Hz without offsets, then the operating point of every group's first P-side finger
{{ analysis(state)|indent(2, first=True) }}
  let base = {{ gain }}
  echo "base = $&base"
{% for group in groups %}
{% for name in point %}
  let {{ name }}_{{ group.key }} = @{{ group.finger() }}[{{ name }}]
  echo "{{ name }}_{{ group.key }} = $&{{ name }}_{{ group.key }}"
{% endfor %}
{% endfor %}

  * each group's gate offset at +{{ step_mv }} and -{{ step_mv }} mV in turn
{% for group in groups %}
  alter v.xdut.xcore.{{ group.instance }}.{{ group.source }} dc = {{ step }}
{{ analysis(state)|indent(2, first=True) }}
  let up = {{ gain }}
  set up = "$&up"
  alter v.xdut.xcore.{{ group.instance }}.{{ group.source }} dc = -{{ step }}
{{ analysis(state)|indent(2, first=True) }}
  let s_{{ group.key }} = ($up - {{ gain }}) / {{ span }}
  echo "s_{{ group.key }} = $&s_{{ group.key }}"
  alter v.xdut.xcore.{{ group.instance }}.{{ group.source }} dc = 0
{% endfor %}
  echo "{{ done }}"
