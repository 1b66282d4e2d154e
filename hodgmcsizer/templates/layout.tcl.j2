# {{ drawing.cell }} layout, written by hodgmcsizer
drc off
snap internal
cellname create {{ drawing.cell }}
load {{ drawing.cell }}

# Devices from the kit's generators
{% for inst in drawing.instances %}
box {{ "%.3f" % inst.x }}um {{ "%.3f" % inst.y }}um {{ "%.3f" % inst.x }}um {{ "%.3f" % inst.y }}um
magic::gencell sky130::{{ inst.device }} {{ inst.name }} {% for key, value in inst.params.items() %}{{ key }} {{ value }} {% endfor %}guard 0 full_metal 1
load {{ drawing.cell }}
{% endfor %}

{% if drawing.uses %}
# Sub-cells, read from the .mag files beside this script
{% for use in drawing.uses %}
box {{ "%.3f" % use.x }}um {{ "%.3f" % use.y }}um {{ "%.3f" % use.x }}um {{ "%.3f" % use.y }}um
getcell {{ use.cell }}{{ " h" if use.flip else "" }} child 0 0
identify {{ use.name }}
{% endfor %}

{% endif %}
# Wiring
{% for rect in drawing.rects %}
box {{ "%.3f" % rect.x0 }}um {{ "%.3f" % rect.y0 }}um {{ "%.3f" % rect.x1 }}um {{ "%.3f" % rect.y1 }}um
paint {{ rect.layer }}
{% endfor %}

# Ports, then labels of internal nets
{% set ports = drawing.labels | selectattr("port") | list %}
{% for label in ports + (drawing.labels | rejectattr("port") | list) %}
box {{ "%.3f" % label.rect.x0 }}um {{ "%.3f" % label.rect.y0 }}um {{ "%.3f" % label.rect.x1 }}um {{ "%.3f" % label.rect.y1 }}um
label {{ label.name }} c {{ label.layer }}
{% if label.port %}
port make {{ loop.index }}
{% endif %}
{% endfor %}

select top cell
expand
save {{ drawing.cell }}
writeall force
gds write {{ gds }}
puts "LAYOUT DONE"
quit -noprompt
