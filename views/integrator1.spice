* written by segprim.modulator.integrator from its device table
.subckt integrator1 VDD VSS IBIAS VX VMID VCM VREFP VREFN TOP BOT SUM OUT T TB TE C CB CP DPB DN
xbottom_1 SUM TE BOT VSS sg13_lv_nmos w=10u l=0.13u ng=4
xswitch_n_1 TOP T VCM VSS sg13_lv_nmos w=5u l=0.13u ng=4
xswitch_n_2 SUM TE NEAR VSS sg13_lv_nmos w=5u l=0.13u ng=4
xswitch_n_3 NEAR CP VX VSS sg13_lv_nmos w=5u l=0.13u ng=4
xswitch_n_4 FAR DN VREFN VSS sg13_lv_nmos w=5u l=0.13u ng=4
xmiddle_n_1 FAR C VMID VSS sg13_lv_nmos w=40u l=0.13u ng=4
xcommon_p_1 TOP TB VCM VDD sg13_lv_pmos w=10u l=0.13u ng=4
xswitch_p_1 FAR DPB VREFP VDD sg13_lv_pmos w=5u l=0.13u ng=4
xmiddle_p_1 FAR CB VMID VDD sg13_lv_pmos w=40u l=0.13u ng=4
XC1 SUM OUT cap_cmim w=10.5u l=8.55u
XC2 SUM OUT cap_cmim w=10.5u l=8.55u
XC3 SUM OUT cap_cmim w=10.5u l=8.55u
XC4 SUM OUT cap_cmim w=10.5u l=8.55u
XC5 SUM OUT cap_cmim w=10.5u l=8.55u
XC6 SUM OUT cap_cmim w=10.5u l=8.55u
XC7 SUM OUT cap_cmim w=10.5u l=8.55u
XC8 SUM OUT cap_cmim w=10.5u l=8.55u
XC9 SUM OUT cap_cmim w=10.5u l=8.55u
XC10 SUM OUT cap_cmim w=10.5u l=8.55u
XC11 SUM OUT cap_cmim w=10.5u l=8.55u
XC12 SUM OUT cap_cmim w=10.5u l=8.55u
XC13 SUM OUT cap_cmim w=10.5u l=8.55u
XC14 SUM OUT cap_cmim w=10.5u l=8.55u
XC15 SUM OUT cap_cmim w=10.5u l=8.55u
XC16 SUM OUT cap_cmim w=10.5u l=8.55u
XC17 SUM OUT cap_cmim w=10.5u l=8.55u
XC18 SUM OUT cap_cmim w=10.5u l=8.55u
XC19 SUM OUT cap_cmim w=10.5u l=8.55u
XC20 SUM OUT cap_cmim w=10.5u l=8.55u
XC21 SUM OUT cap_cmim w=10.5u l=8.55u
XC22 SUM OUT cap_cmim w=10.5u l=8.55u
XC23 SUM OUT cap_cmim w=10.5u l=8.55u
XC24 SUM OUT cap_cmim w=10.5u l=8.55u
XC25 SUM OUT cap_cmim w=10.5u l=8.55u
XC26 SUM OUT cap_cmim w=10.5u l=8.55u
XC27 SUM OUT cap_cmim w=10.5u l=8.55u
XC28 SUM OUT cap_cmim w=10.5u l=8.55u
XC29 SUM OUT cap_cmim w=10.5u l=8.55u
XC30 SUM OUT cap_cmim w=10.5u l=8.55u
XC31 SUM OUT cap_cmim w=10.5u l=8.55u
XC32 SUM OUT cap_cmim w=10.5u l=8.55u
XC33 SUM OUT cap_cmim w=10.5u l=8.55u
XC34 SUM OUT cap_cmim w=10.5u l=8.55u
XC35 SUM OUT cap_cmim w=10.5u l=8.55u
XC36 SUM OUT cap_cmim w=10.5u l=8.55u
XC37 SUM OUT cap_cmim w=10.5u l=8.55u
XC38 SUM OUT cap_cmim w=10.5u l=8.55u
XC39 SUM OUT cap_cmim w=10.5u l=8.55u
XC40 SUM OUT cap_cmim w=10.5u l=8.55u
XC41 SUM OUT cap_cmim w=10.5u l=8.55u
XC42 SUM OUT cap_cmim w=10.5u l=8.55u
XC43 SUM OUT cap_cmim w=10.5u l=8.55u
XC44 SUM OUT cap_cmim w=10.5u l=8.55u
XC45 SUM OUT cap_cmim w=10.5u l=8.55u
XC46 SUM OUT cap_cmim w=10.5u l=8.55u
XC47 SUM OUT cap_cmim w=10.5u l=8.55u
XC48 SUM OUT cap_cmim w=10.5u l=8.55u
XC49 SUM OUT cap_cmim w=10.5u l=8.55u
XC50 SUM OUT cap_cmim w=10.5u l=8.55u
XC51 NEAR FAR cap_cmim w=10.5u l=8.55u
XC52 NEAR FAR cap_cmim w=10.5u l=8.55u
XC53 NEAR FAR cap_cmim w=10.5u l=8.55u
XC54 NEAR FAR cap_cmim w=10.5u l=8.55u
XC55 NEAR FAR cap_cmim w=10.5u l=8.55u
XC56 NEAR FAR cap_cmim w=10.5u l=8.55u
XC57 NEAR FAR cap_cmim w=10.5u l=8.55u
XC58 NEAR FAR cap_cmim w=10.5u l=8.55u
XC59 NEAR FAR cap_cmim w=10.5u l=8.55u
XC60 NEAR FAR cap_cmim w=10.5u l=8.55u
XC61 VDD VDD cap_cmim w=10.5u l=8.55u
XC62 VDD VDD cap_cmim w=10.5u l=8.55u
XC63 VDD VDD cap_cmim w=10.5u l=8.55u
XC64 VDD VDD cap_cmim w=10.5u l=8.55u
XC65 VDD VDD cap_cmim w=10.5u l=8.55u
XC66 VDD VDD cap_cmim w=10.5u l=8.55u
XC67 VDD VDD cap_cmim w=10.5u l=8.55u
XC68 VDD VDD cap_cmim w=10.5u l=8.55u
XC69 VDD VDD cap_cmim w=10.5u l=8.55u
XC70 VDD VDD cap_cmim w=10.5u l=8.55u
XC71 VDD VDD cap_cmim w=10.5u l=8.55u
XC72 VDD VDD cap_cmim w=10.5u l=8.55u
XC73 VDD VDD cap_cmim w=10.5u l=8.55u
XC74 VDD VDD cap_cmim w=10.5u l=8.55u
XC75 VDD VDD cap_cmim w=10.5u l=8.55u
XC76 VDD VDD cap_cmim w=10.5u l=8.55u
XC77 VDD VDD cap_cmim w=10.5u l=8.55u
XC78 VDD VDD cap_cmim w=10.5u l=8.55u
XC79 VDD VDD cap_cmim w=10.5u l=8.55u
XC80 VDD VDD cap_cmim w=10.5u l=8.55u
XC81 VDD VDD cap_cmim w=10.5u l=8.55u
XC82 VDD VDD cap_cmim w=10.5u l=8.55u
XC83 VDD VDD cap_cmim w=10.5u l=8.55u
XC84 VDD VDD cap_cmim w=10.5u l=8.55u
XC85 VDD VDD cap_cmim w=10.5u l=8.55u
XC86 VDD VDD cap_cmim w=10.5u l=8.55u
XC87 VDD VDD cap_cmim w=10.5u l=8.55u
XC88 VDD VDD cap_cmim w=10.5u l=8.55u
XC89 VDD VDD cap_cmim w=10.5u l=8.55u
XC90 VDD VDD cap_cmim w=10.5u l=8.55u
XC91 VDD VDD cap_cmim w=10.5u l=8.55u
XC92 VDD VDD cap_cmim w=10.5u l=8.55u
XC93 VDD VDD cap_cmim w=10.5u l=8.55u
XC94 VDD VDD cap_cmim w=10.5u l=8.55u
XC95 VDD VDD cap_cmim w=10.5u l=8.55u
XC96 VDD VDD cap_cmim w=10.5u l=8.55u
xota VDD VSS IBIAS VX SUM OUT ota
.ends integrator1
