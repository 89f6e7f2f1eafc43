# {{ name }} layout
{% set g = geometry %}
{% set first = placement[0][1] %}
{% set last = placement[-1][1] + g.device_width %}
{% set mid_rail = (g.rail_top + g.rail_bottom) / 2 %}
drc off
snap internal
load {{ name }} -silent
select top cell
erase *

# Place devices
{% for t, x in placement %}
box {{ x|um }}um 0um {{ x|um }}um 0um
magic::gencell sky130::{{ t.kit_model }} {{ t.name }} w {{ t.width|um }} l {{ t.length|um }} nf 1 guard 0 topc 1 botc 0 full_metal 1
{% endfor %}

# Draw the substrate tap under the vss rail
box {{ (first + 0.2)|um }}um {{ (mid_rail - 0.085)|um }}um {{ (last - 0.2)|um }}um {{ (mid_rail + 0.085)|um }}um
paint psc
paint mcon
box grow n 0.12um
box grow s 0.12um
box grow e 0.12um
box grow w 0.12um
paint psd
box {{ (first + 0.2)|um }}um {{ (mid_rail - 0.165)|um }}um {{ (last - 0.2)|um }}um {{ (mid_rail + 0.165)|um }}um
paint li

# Draw the vss rail
box {{ first|um }}um {{ g.rail_bottom|um }}um {{ last|um }}um {{ g.rail_top|um }}um
paint m1

{% for t, x in placement %}
{% set source_left = x + g.stripe_inset %}
{% set drain_left = x + g.device_width - g.stripe_inset - g.stripe_width %}
{% set drain_centre = drain_left + g.stripe_width / 2 %}
# Wire {{ t.name }}
box {{ source_left|um }}um {{ mid_rail|um }}um {{ (source_left + g.stripe_width)|um }}um {{ (g.stripe_bottom + 0.4)|um }}um
paint m1
{% if t.gate == "vss" %}
box {{ source_left|um }}um {{ (g.stripe_top - 0.3)|um }}um {{ (source_left + g.stripe_width + 0.2)|um }}um {{ g.gate_top|um }}um
paint m1
box {{ drain_left|um }}um {{ mid_rail|um }}um {{ (drain_left + g.stripe_width)|um }}um {{ (g.stripe_bottom + 0.4)|um }}um
paint m1
{% else %}
box {{ (drain_centre - g.pad / 2)|um }}um {{ (g.stripe_top - g.pad)|um }}um {{ (drain_centre + g.pad / 2)|um }}um {{ g.stripe_top|um }}um
paint via1
box {{ (drain_centre - g.drain_track / 2)|um }}um {{ (g.stripe_top - g.pad)|um }}um {{ (drain_centre + g.drain_track / 2)|um }}um {{ g.top|um }}um
paint m2
label {{ t.drain }} FreeSans 0.2um 0 0 0 n metal2
port make {{ ports.index(t.drain) + 1 }}
{% endif %}
{% endfor %}

# Join the unit gates
{% set units = placement | rejectattr("0.gate", "equalto", "vss") | list %}
box {{ (units[0][1] + g.stripe_inset + g.stripe_width + 0.05)|um }}um {{ g.gate_bottom|um }}um {{ (units[-1][1] + g.device_width - g.stripe_inset - g.stripe_width - 0.05)|um }}um {{ g.gate_top|um }}um
paint m1
label g FreeSans 0.2um 0 0 0 c metal1
port make {{ ports.index('g') + 1 }}

# Label the rail
box {{ first|um }}um {{ g.rail_bottom|um }}um {{ last|um }}um {{ g.rail_top|um }}um
label vss FreeSans 0.2um 0 0 0 c metal1
port make {{ ports.index('vss') + 1 }}
port use ground

select top cell
save {{ name }}
gds write {{ name }}.gds
puts "penvane: layout written"
quit -noprompt
