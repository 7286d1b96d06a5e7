* written by segprim.modulator.ota from its device table
.subckt ota2 VDD VSS IBIAS INP INN OUT
xbias_n_1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xbias_n_2 BP1 IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xbias_n_3 BP2 IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xbias_n2 BN2 BN2 VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
xsink_a F1 IBIAS VSS VSS sg13_lv_nmos w=40u l=4u ng=4
xsink_b F2 IBIAS VSS VSS sg13_lv_nmos w=40u l=4u ng=4
xcascode_n_1 X BN2 F1 VSS sg13_lv_nmos w=8u l=0.5u ng=2
xcascode_n_2 O1 BN2 F2 VSS sg13_lv_nmos w=8u l=0.5u ng=2
xout_n OUT IBIAS VSS VSS sg13_lv_nmos w=96u l=4u ng=10
xdecap_n VSS BN2 VSS VSS sg13_lv_nmos w=20u l=4u ng=2
xbias_p_1 BP1 BP1 VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xbias_p_2 BN2 BP1 VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xbias_p2 BP2 BP2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
xtail TAIL BP1 VDD VDD sg13_lv_pmos w=16u l=1u ng=4
xinput_a F1 INN TAIL VDD sg13_lv_pmos w=60u l=1u ng=12
xinput_b F2 INP TAIL VDD sg13_lv_pmos w=60u l=1u ng=12
xcascode_p_1 X BP2 Y1 VDD sg13_lv_pmos w=24u l=0.5u ng=6
xcascode_p_2 O1 BP2 Y2 VDD sg13_lv_pmos w=24u l=0.5u ng=6
xload_a Y1 X VDD VDD sg13_lv_pmos w=12u l=1.5u ng=2
xload_b Y2 X VDD VDD sg13_lv_pmos w=12u l=1.5u ng=2
xout_p OUT O1 VDD VDD sg13_lv_pmos w=64u l=0.5u ng=8
xdecap_p_1 VDD BP1 VDD VDD sg13_lv_pmos w=16u l=4u ng=2
xdecap_p_2 VDD BP2 VDD VDD sg13_lv_pmos w=16u l=4u ng=2
XC1 F2 OUT cap_cmim w=11.5u l=11.5u
XC2 F2 OUT cap_cmim w=11.5u l=11.5u
XC3 F2 OUT cap_cmim w=11.5u l=11.5u
.ends ota2
