* rppd_array with its segment cut short
.subckt rppd_array P N B
XR1 P N B rppd w=1u l=15.8u w=
.ends rppd_array
