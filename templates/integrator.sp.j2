{{ bench.name }} bench: the integrator in its two phases over a pseudo-random sequence of inputs and DAC bits
{% if standalone %}
* standalone corner
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerCAP.lib cap_{{ corner.cap }}
{% for cell in cells %}
.include {{ cell }}
{% endfor %}
.param vdd={{ corner.vdd }}
.temp {{ corner.temp }}

{% endif %}
.options method={{ bench.method }} reltol={{ bench.reltol }} trtol={{ bench.trtol }} abstol=1e-14 vntol=1e-8

* supply, bias and levels; each level through its source resistance
vsupply VDD 0 {vdd}
vground VSS 0 0
ibias VDD IBIAS {{ bench.ibias|spice }}
{% for name, value in levels %}
v{{ name|lower }} {{ name }}_SOURCE 0 {{ value|spice }}
r{{ name|lower }} {{ name }}_SOURCE {{ name }} {{ bench.source_resistance|spice }}
{% endfor %}

* clocks of the clock plan, and the dac block's selects for the bits of the sequence
{% for name, points in clocks %}
v{{ name|lower }} {{ name }} 0 pwl(
{% for time, value in points %}
+ {{ time }} {{ value }}
{% endfor %}
+ )
{% endfor %}

* the input levels
vin VIN 0 pwl(
{% for time, value in inputs %}
+ {{ time }} {{ value }}
{% endfor %}
+ )

{% if bench.name == "integrator1" %}
* the sampler's switches as bench fixtures, conductances that follow their clocks, which run the bench 8% faster
* than ideal switches; Cs and Ch are the drawn cs_array
btrack TOP VIN i=0.01*v(C)/{vdd}*v(TOP,VIN)
bbottom BOT VSS i=0.01*v(CP)/{vdd}*v(BOT,VSS)
xcs TOP BOT VSS cs_array
xdut VDD VSS IBIAS VX VMID VCM VREFP VREFN TOP BOT SUM OUT T TB TE C CB CP DPB DN integrator1
{% else %}
xdut VDD VSS IBIAS VX VMID VREFP VREFN VIN SUM OUT T TB TE C CB CP DPB DN integrator2
{% endif %}

* a zero state at the start: SUM held at VX and OUT at VMID
sresetsum SUM VX_SOURCE RESET VSS ideal
sresetout OUT VMID_SOURCE RESET VSS ideal
vreset RESET 0 pwl(0 {vdd} {{ bench.reset|spice }} {vdd} {{ (bench.reset + bench.edge)|spice }} 0)
.model ideal sw vt={vdd/2} vh=0 ron=1 roff=1e12

.control
set num_threads=1
save v(out) v(sum) v(vin) v(xdut.far)
tran {{ bench.step|spice }} {{ bench.stop|spice }} 0 {{ bench.tmax|spice }}
set filetype=binary
write {{ bench.name }}.raw v(out) v(sum) v(vin) v(xdut.far)
.endc

.end
