* mirror_n1to4 cut short in its second output unit
.subckt mirror_n1to4 IN OUT S B
XD1 S B S B sg13_hv_nmos w=6u l=4u ng=2
XB1 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XB2 OUT IN S B sg13_hv_nm
