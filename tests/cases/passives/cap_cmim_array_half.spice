* cap_cmim_array with two of its four units
.subckt cap_cmim_array PLUS MINUS
XC1 PLUS MINUS cap_cmim w=20u l=21u
XC2 PLUS MINUS cap_cmim w=20u l=21u
.ends cap_cmim_array
