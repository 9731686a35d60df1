* mirror_n1to4 with two output units made dummies, a 1:2 mirror
.subckt mirror_n1to4 IN OUT S B
XD1 S B S B sg13_hv_nmos w=6u l=4u ng=2
XB1 S B S B sg13_hv_nmos w=6u l=4u ng=2
XB2 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XA1 IN IN S B sg13_hv_nmos w=6u l=4u ng=2
XB3 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XB4 S B S B sg13_hv_nmos w=6u l=4u ng=2
XD2 S B S B sg13_hv_nmos w=6u l=4u ng=2
.ends mirror_n1to4
