off current of the bottom switch at one bottom-plate voltage
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}

vbottom BOT 0 {{ bottom|spice }}
vclkp CLKP 0 0
xbottom BOT CLKP 0 0 sg13_lv_nmos w={{ width|spice }}u l={{ length|spice }}u ng={{ fingers }}

.control
op
print @n.xbottom.nsg13_lv_nmos[ids]
.endc

.end
