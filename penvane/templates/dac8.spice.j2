{% macro device(t) %}x{{ t.name }} {{ t.drain }} {{ t.gate }} {{ t.source }} {{ t.body }} {{ t.kit_model }} w={{ t.width|um }} l={{ t.length|um }}{% endmacro %}
{% macro instance(i) %}x{{ i.name }} {{ i.nets|join(' ') }} {{ i.cell }}{% endmacro %}
* {{ title }}
{% for text in subcircuits %}

{{ text }}
{%- endfor %}

.subckt {{ name }} {{ ports|join(' ') }}
* Unit array
{{ instance(array) }}

* Reference cascodes and cascode bias
{% for t in bias %}
{{ device(t) }}
{% endfor %}
{% for source in sources %}

* Source {{ source.name }}, {{ source.weight }} LSB
{{ device(source.cascode) }} m={{ source.weight }}
{{ instance(source.switch) }}
{{ instance(source.driver) }}
{% endfor %}

* Decoder, binary buffer and clock buffer
{% for i in logic %}
{{ instance(i) }}
{% endfor %}
.ends {{ name }}
