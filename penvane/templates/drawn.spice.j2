* {{ title }}
.subckt {{ name }} {{ ports|join(' ') }}
{% for t in transistors %}
x{{ t.name }} {{ t.drain }} {{ t.gate }} {{ t.source }} {{ t.body }} {{ t.kit_model }} w={{ t.width|um }} l={{ t.length|um }}
{% endfor %}
.ends {{ name }}
