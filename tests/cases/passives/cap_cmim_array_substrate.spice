* cap_cmim_array with 1 pF from each plate to the substrate on ground
.subckt cap_cmim_array PLUS MINUS
XC1 PLUS MINUS cap_cmim w=20u l=21u
XC2 PLUS MINUS cap_cmim w=20u l=21u
XC3 PLUS MINUS cap_cmim w=20u l=21u
XC4 PLUS MINUS cap_cmim w=20u l=21u
Cplus PLUS 0 1p
Cminus MINUS 0 1p
.ends cap_cmim_array
