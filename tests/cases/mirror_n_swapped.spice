* mirror_n1to4 with IN and OUT exchanged in the port list
.subckt mirror_n1to4 OUT IN S B
XD1 S B S B sg13_hv_nmos w=6u l=4u ng=2
XB1 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XB2 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XA1 IN IN S B sg13_hv_nmos w=6u l=4u ng=2
XB3 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XB4 OUT IN S B sg13_hv_nmos w=6u l=4u ng=2
XD2 S B S B sg13_hv_nmos w=6u l=4u ng=2
.ends mirror_n1to4
