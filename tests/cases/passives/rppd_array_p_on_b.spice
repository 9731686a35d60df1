* rppd_array with the P and B terminals of its segment swapped
.subckt rppd_array P N B
XR1 B N P rppd w=1u l=15.8u
.ends rppd_array
