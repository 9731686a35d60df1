* rppd_array with two segments in series
.subckt rppd_array P N B
XR1 P n1 B rppd w=1u l=15.8u
XR2 n1 N B rppd w=1u l=15.8u
.ends rppd_array
