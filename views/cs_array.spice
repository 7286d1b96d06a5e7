* written by segprim.sampler.netlist from segprim.sampler.sizing
.subckt cs_array TOP BOT VSS
xcs1 TOP BOT cap_cmim w=13.42u l=13.42u
xcs2 TOP BOT cap_cmim w=13.42u l=13.42u
xcs3 TOP BOT cap_cmim w=13.42u l=13.42u
xcs4 TOP BOT cap_cmim w=13.42u l=13.42u
xch1 TOP VSS cap_cmim w=13.42u l=13.42u
xch2 TOP VSS cap_cmim w=13.42u l=13.42u
.ends cs_array
