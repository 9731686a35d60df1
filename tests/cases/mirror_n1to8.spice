* mirror_n1to4 with eight output units, a 1:8 mirror
.subckt mirror_n1to4 IN OUT S B
XB1 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XB2 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XB3 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XB4 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XA1 IN IN S B sg13_hv_nmos w=6u l=4u ng=2
XB5 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XB6 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XB7 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XB8 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
.ends mirror_n1to4
