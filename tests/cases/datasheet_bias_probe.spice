* mirror loads
.subckt bias_probe a b
xload a b 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
