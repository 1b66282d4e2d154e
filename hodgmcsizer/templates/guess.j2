{# How the block's operating point is found #}
{% macro source_stepping() %}

* Every operating point ramps the sources from zero (source stepping) instead of solving at full
* supply at once, because the direct solve and gmin stepping land on states with vcm above avdd or
* nodes below avss with some mismatch draws, states that a supply ramp never reaches
.option noopiter gminsteps=0
{% endmacro %}
{# Starting guesses of the block's operating point, and the analyses' own operating points kept #}
{% macro nodesets(state) %}
* Starting guesses of the operating point, from the sizing record at tt. After each operating point
* the control script checks that these nets lie within {{ "%g" % (state.rail_v * 1e3) }} mV of the rails and every node pair's
* common mode within {{ "%g" % (state.common_mode_v * 1e3) }} mV of vcm. A failed check solves once more, and a second failure
* prints the state and quits. A let on a missing vector fails and keeps the value before it, so a
* missing net reads 1e9 and fails.
{% for net, value in state.guesses %}
.nodeset v({{ net }})={{ "%.3f" % value }}
{% endfor %}

* Each ac and noise analysis keeps its own operating point in a plot just before its own, where the
* check reads it. A separate op is no proxy, because with some mismatch draws two solves in a row
* of the same circuit land on different states.
.option keepopinfo
{% endmacro %}
{# The check of the block's state in the plot back plots before the current one, at index at of a transient's vectors #}
{% macro check(state, back=0, at="", first=False) %}
* state of the block
{% for _ in range(back) %}
setplot previous
{% endfor %}
let state_low = 1e9
let state_low = v(avss){{ at }} - {{ state.rail_v }}
let state_high = -1e9
let state_high = v(avdd){{ at }} + {{ state.rail_v }}
let state_good = 0
set state_text = ""
let state_points = 0
let state_points = length(v(avdd){{ at }})
if state_points = 1
  let state_good = state_good + 1
else
  set state_text = "$state_text points=$&state_points"
end
foreach state_net {{ state.nets|join(" ") }}
  let state_v = 1e9
  let state_v = v($state_net){{ at }}
  if state_v = 1e9
    set state_text = "$state_text $state_net=missing"
  else
    if (state_v ge state_low) & (state_v le state_high)
      let state_good = state_good + 1
    else
      set state_text = "$state_text $state_net=$&state_v"
    end
  end
end
{% for p, n in state.pairs %}
let state_cm = 1e9
let state_cm = (v({{ p }}){{ at }} + v({{ n }}){{ at }}) / 2 - v({{ state.vcm }}){{ at }}
if abs(state_cm) le {{ state.common_mode_v }}
  let state_good = state_good + 1
else
  set state_text = "$state_text cm_error({{ p }},{{ n }})=$&state_cm"
end
{% endfor %}
{% if first %}
set state_again = 0
if state_good = {{ 1 + state.nets|length + state.pairs|length }}
  echo "state: ok"
else
  echo "state: retry$state_text"
  set state_again = 1
end
{% else %}
if state_good = {{ 1 + state.nets|length + state.pairs|length }}
  echo "state: ok after retry"
else
  echo "state: failed$state_text"
  quit
end
{% endif %}
{% for _ in range(back) %}
setplot next
{% endfor %}
{%- endmacro %}

{# An analysis and the check of its state; a state that fails is solved once more from gmin stepping #}
{% macro solve(state, analysis, back=0, at="") %}
{{ analysis }}

{{ check(state, back=back, at=at, first=True) }}
if $state_again = 1

  * Source stepping lands on another state with some mismatch draws, where gmin stepping from the
  * starting guesses finds the normal one, and the other way round with others
  optran 0 1 1 100n 50u 0
  {{ analysis }}

{{ check(state, back=back, at=at)|indent(2, first=True) }}
  optran 0 0 1 100n 10u 0
end
{%- endmacro %}
