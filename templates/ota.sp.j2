{% if full %}
{{ bench.cell }} bench: the amplifier open at its inverting input, loaded as in its integrator's transfer
{% else %}
ota operating point: offset and current of the amplifier, closed at dc as in the ota bench
{% endif %}

{% if standalone %}
* standalone corner
{% if seed is none %}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerCAP.lib cap_{{ corner.cap }}
{% else %}
.lib cornerMOSlv.lib mos_{{ corner.process }}_mismatch
.lib cornerCAP.lib cap_{{ corner.cap }}_mismatch
.option seed={{ seed }}
{% endif %}
.include {{ cell }}
.param vdd={{ corner.vdd }}
.temp {{ corner.temp }}

{% endif %}
.param ibias={{ bench.ibias|spice }} vx={{ bench.vx|spice }} shift={{ bench.shift|spice }}

* supply; IBIAS is drawn from VDD, so the supply current counts it
vsupply VDD 0 {vdd}
vground VSS 0 0
ibias VDD IBIAS {ibias}
vinp INP 0 {vx}
xdut VDD VSS IBIAS INP INN OUT {{ bench.cell }}

* the loop is closed at DC through a level shift, so that OUT sits at vx + shift and INN at the input level, and
* open above a fraction of a hertz: INN is driven through a large capacitor
* the first guess of the operating point: OUT at its mid level, INN at the input level
.nodeset v(out)={vx+shift} v(inn)={vx} v(level)={vx}
vshift LEVEL OUT {-shift}
lloop LEVEL INN 1e6
cdrive INN DRIVE 1
vdrive DRIVE 0 dc 0 ac 1

* the first integrator's load in its transfer: Cf1 from OUT to the summing node, whose other capacitors (Cs, Cdac1,
* the Metal5 plate of Cs and an amplifier input) go to ground, and the Metal5 plate of Cf1 on OUT
cfeedback OUT SUM {{ bench.cf|spice }}
cinput SUM 0 {{ bench.cin|spice }}
rsum SUM INP 1e12
cplate OUT 0 {{ bench.cout|spice }}

.control
set num_threads=1
op
let offset_mv = (v(inn) - v(inp)) * 1000
let current_ua = -i(vsupply) * 1e6
let out_v = v(out)
echo "offset_mv = $&offset_mv"
echo "current_ua = $&current_ua"
echo "out_v = $&out_v"
{% if full %}
ac dec {{ bench.points }} {{ bench.start|spice }} {{ bench.stop|spice }}
wrdata ota_ac.txt v(out) v(inn) v(sum)
noise v(out) vdrive dec 20 {{ bench.band_low|spice }} {{ bench.band_high|spice }}
setplot noise2
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
* output range: the gain at 10 Hz at each level of OUT; each ac analysis solves its own operating point
shell rm -f ota_level.txt ota_gain.txt
set appendwrite
foreach shift {% for level in levels %}{{ level|spice }} {% endfor %}

  alter vshift dc = -$shift
  op
  wrdata ota_level.txt v(out) v(inn)
  ac lin 1 {{ bench.start|spice }} {{ bench.start|spice }}
  wrdata ota_gain.txt v(out) v(inn)
end
{% endif %}
.endc

.end
