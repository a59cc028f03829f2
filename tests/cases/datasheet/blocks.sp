* datasheet area test: two-level blocks with known device areas

.subckt qd_leaf a b vss
xm1 a b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=4u pd=4u  ; 1 + 1 + 1 um2
xc1 a vss cap_cmim w=10u l=5u                                          ; 50 um2
.ends qd_leaf

.subckt qd_top a b vss
xr1 a b vss rppd w=1u l=8u      $ 1 um wide, 8 um long, two 1 um heads: 10 um2
xl1 a b vss qd_leaf
xl2 b a vss qd_leaf
xv1 a b vss vss qd_varactor l=1u w=2u nx=2
.ends qd_top
