* written by segprim.modulator.integrator from its device table
.subckt integrator2 VDD VSS IBIAS VX VMID VREFP VREFN IN SUM OUT T TB TE C CB CP DPB DN
xswitch_n_1 B CP VX VSS sg13_lv_nmos w=2u l=0.13u ng=4
xswitch_n_2 SUM TE B VSS sg13_lv_nmos w=2u l=0.13u ng=4
xswitch_n_3 SUM TE NEAR VSS sg13_lv_nmos w=2u l=0.13u ng=4
xswitch_n_4 NEAR CP VX VSS sg13_lv_nmos w=2u l=0.13u ng=4
xswitch_n_5 FAR DN VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=4
xmiddle_n_1 A C IN VSS sg13_lv_nmos w=20u l=0.13u ng=4
xmiddle_n_2 A T VMID VSS sg13_lv_nmos w=20u l=0.13u ng=4
xmiddle_n_3 FAR C VMID VSS sg13_lv_nmos w=20u l=0.13u ng=4
xswitch_p_1 FAR DPB VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=4
xmiddle_p_1 A CB IN VDD sg13_lv_pmos w=20u l=0.13u ng=4
xmiddle_p_2 A TB VMID VDD sg13_lv_pmos w=20u l=0.13u ng=4
xmiddle_p_3 FAR CB VMID VDD sg13_lv_pmos w=20u l=0.13u ng=4
XC1 SUM OUT cap_cmim w=10.5u l=8.55u
XC2 SUM OUT cap_cmim w=10.5u l=8.55u
XC3 SUM OUT cap_cmim w=10.5u l=8.55u
XC4 SUM OUT cap_cmim w=10.5u l=8.55u
XC5 SUM OUT cap_cmim w=10.5u l=8.55u
XC6 SUM OUT cap_cmim w=10.5u l=8.55u
XC7 SUM OUT cap_cmim w=10.5u l=8.55u
XC8 SUM OUT cap_cmim w=10.5u l=8.55u
XC9 B A cap_cmim w=10.5u l=8.55u
XC10 B A cap_cmim w=10.5u l=8.55u
XC11 B A cap_cmim w=10.5u l=8.55u
XC12 B A cap_cmim w=10.5u l=8.55u
XC13 VDD VDD cap_cmim w=10.5u l=8.55u
XC14 VDD VDD cap_cmim w=10.5u l=8.55u
XC15 VDD VDD cap_cmim w=10.5u l=8.55u
XC16 VDD VDD cap_cmim w=10.5u l=8.55u
XC17 VDD VDD cap_cmim w=10.5u l=8.55u
XC18 VDD VDD cap_cmim w=10.5u l=8.55u
XC19 VDD VDD cap_cmim w=10.5u l=8.55u
XC20 VDD VDD cap_cmim w=10.5u l=8.55u
XC21 VDD VDD cap_cmim w=10.5u l=8.55u
XC22 VDD VDD cap_cmim w=10.5u l=8.55u
XC23 VDD VDD cap_cmim w=10.5u l=8.55u
XC24 VDD VDD cap_cmim w=10.5u l=8.55u
XC25 VDD VDD cap_cmim w=10.5u l=8.55u
XC26 VDD VDD cap_cmim w=10.5u l=8.55u
XC27 VDD VDD cap_cmim w=10.5u l=8.55u
XC28 VDD VDD cap_cmim w=10.5u l=8.55u
XC29 VDD VDD cap_cmim w=10.5u l=8.55u
XC30 VDD VDD cap_cmim w=10.5u l=8.55u
XC31 NEAR FAR cap_cmim w=10.5u l=6.83u
XC32 NEAR FAR cap_cmim w=10.5u l=6.83u
XC33 VDD VDD cap_cmim w=10.5u l=6.83u
XC34 VDD VDD cap_cmim w=10.5u l=6.83u
XC35 VDD VDD cap_cmim w=10.5u l=6.83u
XC36 VDD VDD cap_cmim w=10.5u l=6.83u
XC37 VDD VDD cap_cmim w=10.5u l=6.83u
XC38 VDD VDD cap_cmim w=10.5u l=6.83u
XC39 VDD VDD cap_cmim w=10.5u l=6.83u
XC40 VDD VDD cap_cmim w=10.5u l=6.83u
XC41 VDD VDD cap_cmim w=10.5u l=6.83u
XC42 VDD VDD cap_cmim w=10.5u l=6.83u
xota VDD VSS IBIAS VX SUM OUT ota2
.ends integrator2
