* written by segprim.sampler.netlist from segprim.sampler.sizing
.subckt bootswitch VDD VSS VIN TOP BOT CLK CLKP
xmain VIN gate TOP VSS sg13_lv_nmos w=36.1u l=0.13u ng=10
xbottom BOT CLKP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
xtrack VIN gate boot_bot VSS sg13_lv_nmos w=4u l=0.13u ng=2
xground boot_bot clkb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xground_late boot_bot clkd VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xprecharge VDD gate boot_top boot_top sg13_lv_pmos w=2u l=0.13u ng=1
xpass gate pgate boot_top boot_top sg13_lv_pmos w=4u l=0.13u ng=2
xpgate_clock pgate CLK boot_bot VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpgate_follow pgate gate boot_bot VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpgate_up pgate CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcascode gate VDD casc VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdischarge casc clkd release VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrelease release clkb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xcascode_up casc clkb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcascode_hold casc clkd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xclock_n clkb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xclock_p clkb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xdelay1_n clkbb clkb VSS VSS sg13_lv_nmos w=0.5u l=0.96u ng=1
xdelay1_p clkbb clkb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xdelay2_n clkd clkbb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xdelay2_p clkd clkbb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xcb1 boot_top boot_bot cap_cmim w=13.01u l=13.01u
xcb2 boot_top boot_bot cap_cmim w=13.01u l=13.01u
xcb3 boot_top boot_bot cap_cmim w=13.01u l=13.01u
xcb4 boot_top boot_bot cap_cmim w=13.01u l=13.01u
.ends bootswitch
