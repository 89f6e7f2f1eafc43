# {{ name }} layout
drc off
snap internal
load {{ name }} -silent
select top cell
erase *

# Place devices
{% for device in devices %}
box {{ device.x|um }}um {{ device.y|um }}um {{ device.x|um }}um {{ device.y|um }}um
magic::gencell sky130::{{ device.kit_model }} {{ device.name }} w {{ device.width|um }} l {{ device.length|um }} nf 1 guard 0 topc 1 botc 0 full_metal 1
{% endfor %}
{% if wells %}

# Draw the n-wells
{% for well in wells %}
box {{ well.left|um }}um {{ well.bottom|um }}um {{ well.right|um }}um {{ well.top|um }}um
paint nwell
{% endfor %}
{% endif %}
{% for title, shapes in groups %}

# {{ title }}
{% for shape in shapes %}
box {{ shape.left|um }}um {{ shape.bottom|um }}um {{ shape.right|um }}um {{ shape.top|um }}um
paint {{ shape.layer }}
{% endfor %}
{% endfor %}

# Label the ports
{% for label in labels %}
box {{ label.shape.left|um }}um {{ label.shape.bottom|um }}um {{ label.shape.right|um }}um {{ label.shape.top|um }}um
label {{ label.text }} FreeSans 0.2um 0 0 0 c {{ label.layer }}
port make {{ label.index }}
port use {{ label.use }}
{% endfor %}

select top cell
save {{ name }}
gds write {{ name }}.gds
puts "penvane: layout written"
quit -noprompt
