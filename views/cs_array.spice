* written by segprim.netlist from segprim.sizing
.subckt cs_array TOP BOT VSS
xcs1 TOP BOT cap_cmim w=13.425u l=13.425u
xcs2 TOP BOT cap_cmim w=13.425u l=13.425u
xcs3 TOP BOT cap_cmim w=13.425u l=13.425u
xcs4 TOP BOT cap_cmim w=13.425u l=13.425u
xch1 TOP VSS cap_cmim w=13.425u l=13.425u
xch2 TOP VSS cap_cmim w=13.425u l=13.425u
.ends cs_array
