mismatch of a matched pair, both devices diode-connected at the same drain current
.lib cornerMOSlv.lib {{ library }}
{% if seed %}
.option seed={{ seed }}
{% endif %}
.include {{ netlist }}
.temp 27

{% if pmos %}
vsupply VDD 0 {{ vdd|spice }}
vsource S VDD 0
vbulk B VDD 0
ia DA 0 {{ current|spice }}
ib DB 0 {{ current|spice }}
{% else %}
vsource S 0 0
vbulk B 0 0
ia 0 DA {{ current|spice }}
ib 0 DB {{ current|spice }}
{% endif %}
vdiode_a GA DA 0
vdiode_b GB DB 0
xpair {{ ports|join(" ") }} {{ cell }}

.control
op
echo "pair $&v(ga) $&v(gb)"
{% if probe %}
echo "device $&@n.xpair.{{ probe }}.n{{ model }}[gm] $&@n.xpair.{{ probe }}.n{{ model }}[ids]"
{% endif %}
.endc

.end
