noise1 bench: the first amplifier's noise at its own input and at VIN, in the first integrator's transfer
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
.param vx={{ bench.vx|spice }} shift={{ bench.shift|spice }}

vsupply VDD 0 {vdd}
vground VSS 0 0

* the ota cell closed in the first integrator's transfer with the design's capacitors: Cf1 from OUT to SUM, Cs +
* Cdac1 + Cp from SUM to ground and the Metal5 plate of Cf1 on OUT. The source on its non-inverting input is in
* series with the amplifier's input; the resistor holds OUT at its mid level at dc and is open in the band (an
* inductor in its place ran the transient eight times slower); its own supply is turned off before the transient
vsupplya A_VDD 0 {vdd}
ibiasa A_VDD A_IBIAS {{ bench.ibias|spice }}
vamp A_INP 0 dc {vx} ac 1
xamp A_VDD VSS A_IBIAS A_INP A_SUM A_OUT ota
vshifta A_LEVEL A_OUT {-shift}
rloopa A_LEVEL A_SUM {{ bench.feedback|spice }}
cfa A_OUT A_SUM {{ bench.cf|spice }}
csa A_SUM 0 {{ bench.switched|spice }}
cplatea A_OUT 0 {{ bench.cout|spice }}

* integrator1 in its two phases on the clock plan, three times: as it is, with its amplifier's non-inverting input
* {{ bench.delta * 1000 }} mV higher in the transfers of periods {{ bench.moved|join(", ") }} (VX reaches Cdac1's near
* plate only in track, through CP), and with VIN {{ bench.delta * 1000 }} mV higher in the track phases of the same
* periods. Each copy takes each level through its own {{ bench.source_resistance|spice }} ohm, as in the integrator
* bench, from one ideal source, so that no copy moves another's
{% for name, value in levels %}
v{{ name|lower }} {{ name }}_SOURCE 0 {{ value|spice }}
{% endfor %}
{% for name, points in clocks %}
v{{ name|lower }} {{ name }} 0 pwl(
{% for time, value in points %}
+ {{ time }} {{ value }}
{% endfor %}
+ )
{% endfor %}
vreset RESET 0 pwl(0 {vdd} {{ bench.reset|spice }} {vdd} {{ (bench.reset + bench.edge)|spice }} 0)
.model ideal sw vt={vdd/2} vh=0 ron=1 roff=1e12
{% for index in range(3) %}

ibias{{ index }} VDD IBIAS{{ index }} {{ bench.ibias|spice }}
{% if index == 1 %}
vx1 VX_SOURCE1 0 pwl(
{% for time, value in vx_points %}
+ {{ time }} {{ value }}
{% endfor %}
+ )
{% else %}
vx{{ index }} VX_SOURCE{{ index }} 0 {vx}
{% endif %}
rx{{ index }} VX_SOURCE{{ index }} VX{{ index }} {{ bench.source_resistance|spice }}
{% for name, value in levels %}
r{{ name|lower }}{{ index }} {{ name }}_SOURCE {{ name }}{{ index }} {{ bench.source_resistance|spice }}
{% endfor %}
{% if index == 2 %}
vin2 VIN2 0 pwl(
{% for time, value in vin_points %}
+ {{ time }} {{ value }}
{% endfor %}
+ )
{% else %}
vin{{ index }} VIN{{ index }} 0 {{ bench.vin|spice }}
{% endif %}
btrack{{ index }} TOP{{ index }} VIN{{ index }} i=0.01*v(C)/{vdd}*v(TOP{{ index }},VIN{{ index }})
bbottom{{ index }} BOT{{ index }} VSS i=0.01*v(CP)/{vdd}*v(BOT{{ index }},VSS)
xcs{{ index }} TOP{{ index }} BOT{{ index }} VSS cs_array
xdut{{ index }} VDD VSS IBIAS{{ index }} VX{{ index }} VMID{{ index }} VCM{{ index }} VREFP{{ index }} VREFN{{ index }} TOP{{ index }} BOT{{ index }} SUM{{ index }} OUT{{ index }} T TB TE C CB CP DPB DN integrator1
sresetsum{{ index }} SUM{{ index }} VX_SOURCE{{ index }} RESET VSS ideal
sresetout{{ index }} OUT{{ index }} VMID_SOURCE RESET VSS ideal
{% endfor %}

.nodeset v(a_out)={vx+shift} v(a_sum)={vx}
.options method={{ bench.method }} reltol={{ bench.reltol }} trtol={{ bench.trtol }} abstol=1e-14 vntol=1e-8

.control
set num_threads=1
op
* the amplifier's in-band noise at its own input
noise v(a_sum) vamp dec {{ bench.points }} {{ bench.band_low|spice }} {{ bench.band_high|spice }}
setplot noise2
let amp_inband_uv = inoise_total * 1e6
* its broadband noise on the summing node from fs/2 up, which the end of each transfer holds and folds
noise v(a_sum) vamp dec {{ bench.points }} {{ bench.fold_low|spice }} {{ bench.fold_high|spice }}
setplot noise4
let sum_broadband_uv = onoise_total * 1e6
print noise2.amp_inband_uv noise4.sum_broadband_uv > noise_figures.txt
* the closed ota has done its part: off, it costs the transient less
alter vsupplya dc=0
alter ibiasa dc=0
tran {{ bench.step|spice }} {{ bench.stop|spice }} 0 {{ bench.step|spice }}
set filetype=binary
write noise1.raw{% for index in range(3) %} v(out{{ index }}) v(sum{{ index }}){% endfor %}

.endc

.end
