* cap_cmim_array with a unit cut short
.subckt cap_cmim_array PLUS MINUS
XC1 PLUS MINUS cap_cmim w=20u l=21u
XC2 PLUS MINUS cap_cmim w=20u l=
XC3 PLUS MINUS cap_cmim w=20u l=21u
XC4 PLUS MINUS cap_cmim w=20u l=21u
.ends cap_cmim_array
