* one nmos with its bulk on its source, in an isolated p-well
.subckt iso_nmos vdd vss d g s
XM1 d g s s sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
