* qd_vco_core: hand-written fold of toy_magic.spice
.subckt qd_vco_core ip in gip vss
Xm0 ip gip vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=1e-12 as=1e-12 pd=4e-06 ps=4e-06
X1 xr vss vss rhigh l=15.4u w=0.5u
Cw0 in ip 2e-15
Cw1 ip vss 4e-15
Cw2 in vss 1.5e-15
Cw3 vss xr 5e-16
Cw4 ip xr 1e-15
Cw5 in xr 5e-16
.ends qd_vco_core

.subckt qd_varactor g1 w g2 b
cic1 g1 w0 1e-18
ck_g12 g1 g2a c={ck0*nx}
.ends qd_varactor
