edge bench of the bootswitch discharge path
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.include {{ cells.bootswitch }}
.include {{ cells.cs_array }}
.param vdd={{ corner.vdd }} vin={{ vin }}
.temp {{ corner.temp }}
.options method={{ simulation.method }} reltol={{ simulation.reltol }} abstol={{ simulation.abstol }} vntol={{ simulation.vntol }}

* dc input, two periods from hold
vsupply VDD 0 {vdd}
vground VSS 0 0
vinput VIN 0 {vin}
vclk CLK 0 pulse(0 {vdd} {{ (period / 2)|spice }} {{ edge|spice }} {{ edge|spice }} {{ (period / 2 - edge)|spice }} {{ period|spice }})
vclkp CLKP 0 pulse(0 {vdd} {{ (period / 2)|spice }} {{ edge|spice }} {{ edge|spice }} {{ (period / 2 - edge - early)|spice }} {{ period|spice }})
xdut VDD VSS VIN TOP BOT CLK CLKP bootswitch
xcs TOP BOT VSS cs_array

.control
set num_threads={{ simulation.threads }}
tran {{ grid|spice }} {{ (2 * period + period / 4)|spice }} 0 {{ simulation.step|spice }}
let cascode = v(xdut.gate) - v(xdut.casc)
let discharge = v(xdut.casc) - v(xdut.release)
let release = v(xdut.release)
meas tran cascode_vds max cascode from={{ (period - 10e-9)|spice }} to={{ (2 * period + period / 4)|spice }}
meas tran discharge_vds max discharge from={{ (period - 10e-9)|spice }} to={{ (2 * period + period / 4)|spice }}
meas tran release_vds max release from={{ (period - 10e-9)|spice }} to={{ (2 * period + period / 4)|spice }}
.endc

.end
