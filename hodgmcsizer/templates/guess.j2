{# How the block's operating point is found #}
{% macro source_stepping() %}

* Every operating point ramps the sources from zero (source stepping) instead of solving at full
* supply at once, because the direct solve and gmin stepping land on states with vcm above avdd or
* nodes below avss with some mismatch draws, states that a supply ramp never reaches
.option noopiter gminsteps=0
{% endmacro %}
