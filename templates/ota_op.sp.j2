operating point of the ota's devices for the hand analysis, closed at dc as in the ota bench
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.include {{ cell }}
.param vdd={{ corner.vdd }}
.temp {{ corner.temp }}
.param ibias={{ bench.ibias|spice }} vx={{ bench.vx|spice }} shift={{ bench.shift|spice }}
vsupply VDD 0 {vdd}
vground VSS 0 0
ibias VDD IBIAS {ibias}
vinp INP 0 {vx}
xdut VDD VSS IBIAS INP INN OUT ota
.nodeset v(out)={vx+shift} v(inn)={vx}
vshift INN OUT {-shift}

.control
set num_threads=1
op
{% for name, model in devices %}
{% for parameter in parameters %}
echo "op {{ name }} {{ parameter }} $&@n.xdut.{{ name }}.n{{ model }}[{{ parameter }}]"
{% endfor %}
{% endfor %}
.endc
.end
