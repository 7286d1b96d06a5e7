operating points of single devices for the hand analysis
.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerDIO.lib dio_tt
.temp {{ temp }}

{% for probe in probes %}
vd_{{ probe.name }} d_{{ probe.name }} 0 {{ probe.drain|spice }}
vg_{{ probe.name }} g_{{ probe.name }} 0 {{ probe.gate|spice }}
vs_{{ probe.name }} s_{{ probe.name }} 0 {{ probe.source|spice }}
vb_{{ probe.name }} b_{{ probe.name }} 0 {{ probe.bulk|spice }}
x{{ probe.name }} d_{{ probe.name }} g_{{ probe.name }} s_{{ probe.name }} b_{{ probe.name }} {{ probe.model }} w={{ probe.width|spice }}u l={{ probe.length|spice }}u ng={{ probe.fingers }}
{% endfor %}
{% for well in wells %}
vw_{{ well.name }} w_{{ well.name }} 0 dc {{ well.voltage|spice }} ac 1
xw_{{ well.name }} w_{{ well.name }} 0 ddnwpsub w={{ well.width|spice }}u l={{ well.length|spice }}u
{% endfor %}

.control
op
{% for probe in probes %}
{% for parameter in parameters %}
echo "op {{ probe.name }} {{ parameter }} $&@n.x{{ probe.name }}.n{{ probe.model }}[{{ parameter }}]"
{% endfor %}
{% endfor %}
{% if wells %}
ac lin 1 {{ frequency|spice }} {{ frequency|spice }}
{% for well in wells %}
let c_{{ well.name }} = -imag(i(vw_{{ well.name }}))/(2*pi*{{ frequency|spice }})
echo "well {{ well.name }} $&c_{{ well.name }}"
{% endfor %}
{% endif %}
.endc

.end
