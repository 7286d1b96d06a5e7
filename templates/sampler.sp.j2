{% if ideal %}
bench floor of the sampler fixture with ideal switches
{% else %}
sampler bench of bootswitch and cs_array
{% endif %}

{% if standalone %}
* standalone corner
{% if not ideal %}
{% if seed is none %}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerCAP.lib cap_{{ corner.cap }}
{% else %}
* one mismatch sample: the kit draws each device's deviations while it parses the models
.lib cornerMOSlv.lib mos_{{ corner.process }}_mismatch
.lib cornerCAP.lib cap_{{ corner.cap }}_mismatch
.option seed={{ seed }}
{% endif %}
.include {{ cells.bootswitch }}
.include {{ cells.cs_array }}
{% endif %}
.param vdd={{ corner.vdd }}
.temp {{ corner.temp }}

{% endif %}
.param period={{ bench.period|spice }} edge={{ bench.edge|spice }} early={{ bench.early|spice }}
.param gap={{ bench.gap|spice }} cs={{ bench.cs|spice }} offset={{ bench.offset|spice }} conductance={{ bench.conductance|spice }}
.param amplitude={{ bench.amplitude|spice }} frequency={{ derived.frequency|spice }} start={{ derived.start|spice }}
.options method={{ simulation.method }} reltol={{ simulation.reltol }} abstol={{ simulation.abstol }} vntol={{ simulation.vntol }}
{% if simulation.trtol is not none %}
.options trtol={{ simulation.trtol }}
{% endif %}

* supply and clocks
vsupply VDD 0 {vdd}
vground VSS 0 0
vclk CLK 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vclkp CLKP 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge-early} {period})

* staircase then sine
vstair SOURCE SINE pwl(
{% for time, level in staircase %}
+ {{ time|spice }} {{ level|spice }}
{% endfor %}
+ )
vsine SINE 0 sin(0 {amplitude} {frequency} {start})
* driver output resistance; Ron is read at the cell pin
rsource SOURCE VIN {{ bench.source_resistance|spice }}

* ron load
iload TOP VSS pwl(
{% for time, value in current %}
+ {{ time|spice }} {{ value|spice }}
{% endfor %}
+ )

{% if ideal %}
* ideal sampler
smain VIN TOP CLK VSS ideal
sbottom BOT VSS SAMPLE VSS ideal
vsample SAMPLE VSS pulse(0 1 {period/2} 1p 1p {period/2-early+edge/2-1p} {period})
csample TOP BOT {cs}
{% else %}
xdut VDD VSS VIN TOP BOT CLK CLKP bootswitch
xcs TOP BOT VSS cs_array
{% endif %}

* charge transfer
vreference REFERENCE VSS {offset}
btransfer_top TOP REFERENCE i={conductance}*v(TRANSFER)*v(TOP,REFERENCE)
btransfer_bottom BOT SUM i={conductance}*v(TRANSFER)*v(BOT,SUM)
vtransfer TRANSFER VSS pulse(0 1 {gap} {edge} {edge} {{ derived.transfer_width|spice }} {period})
eamplifier OUT VSS VSS SUM {{ bench.gain|spice }}
cfeedback SUM OUT {cs}
breset SUM OUT i={conductance}*v(RESET)*v(SUM,OUT)
vreset RESET VSS pulse(0 1 {period/2-edge} {edge} {edge} {period/2-early-4*edge} {period})
* dc paths for the operating point
* the bleed on TOP is lower because the off main switch leaks far more than
* 1 pA into that node; it conducts only while TOP floats before the transfer,
* and that charge stays on the top plate, away from the held charge
rbleed_sum SUM OUT {{ bench.bleed|spice }}
rbleed_top TOP REFERENCE {{ bench.bleed_top|spice }}
rbleed_bottom BOT VSS {{ bench.bleed|spice }}
{% if ideal %}
.model ideal sw vt=0.5 vh=0 ron=1 roff=1e12
{% endif %}
{% if uncharged %}
* Cb holds no charge when the transient starts
.ic v(xdut.boot_top)=0 v(xdut.boot_bot)=0
{% endif %}

.control
set num_threads={{ simulation.threads }}
{% if probes %}
save all {{ probes|join(" ") }}
{% elif simulation.save == "written" %}
save {{ saved }}
{% endif %}
tran {{ bench.grid|spice }} {{ derived.stop|spice }} 0 {{ simulation.step|spice }}
{% if draws %}
* all digits, so that two samples never share a draw by rounding
set numdgt=15
{% endif %}
{% for draw in draws %}
print {{ draw }}
{% endfor %}
let charge_supply = -integ(i(vsupply))
let charge_clk = -integ(i(vclk))
let charge_clkp = -integ(i(vclkp))
settype charge charge_supply charge_clk charge_clkp
{% if linear %}
linearize {{ vectors }}
{% endif %}
set filetype=binary
write waves.raw {{ vectors }}
echo period {{ bench.period|spice }} > setup.txt
echo edge {{ bench.edge|spice }} >> setup.txt
echo early {{ bench.early|spice }} >> setup.txt
echo levels {{ derived.levels }} >> setup.txt
echo record {{ bench.record }} >> setup.txt
echo cycles {{ bench.cycles }} >> setup.txt
echo current {{ bench.current|spice }} >> setup.txt
echo settle {{ bench.settle|spice }} >> setup.txt
echo ron_read {{ derived.ron_read|spice }} >> setup.txt
echo held_read {{ derived.held_read|spice }} >> setup.txt
echo edge_window {{ derived.edge_window|spice }} >> setup.txt
.endc

.end
