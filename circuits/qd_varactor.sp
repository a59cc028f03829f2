* ============================================================================
* qd_varactor.sp      Accumulation varactor, kit cell with a hot-safe well diode
* ============================================================================
* A copy of the kit's sg13_hv_svaricap (sg13g2_svaricaphv_mod.lib) with its
* mosvar devices, well and coupling parasitics and model card unchanged. Only
* the well-to-substrate diode dsubw differs: its area junction potential is
* raised from 0.1 V to the sidewall's 0.457 V, because ngspice scales 0.1 V to
* zero near 50 C and the transient then stops. The area term of that diode
* carries under 1e-25 F, so the change moves no capacitance that counts.

.subckt qd_varactor g1 well g2 sub l=600e-9 w=3e-6 nx=1

* ----------------------------------------------------------------------------
* Fitted constants of the kit cell
* ----------------------------------------------------------------------------
.param rwell0   = 32.85
.param rwellw   = -2.499E+06
.param rwellnx  = 4.759E+06
.param rsubw0   = 0.2596
.param rsubwf   = 0.0009212
.param rsubwexp = 0.6952
.param ck0      = 4.267E-16
.param ckwnx    = -7.948E-11
.param ckw      = 1.252E-10
.param rk0      = 346.7
.param rkwnx    = 0.000631
.param vfbo     = -0.04009
.param toxo     = 6.945E-09

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
cic1    g1 w0 1e-18
cic2    g2 w0 1e-18
nmvcap1 g1 bi1 w0 svaricap_card l={l} w={w} m={nx}
nmvcap2 g2 bi2 w0 svaricap_card l={l} w={w} m={nx}

* ----------------------------------------------------------------------------
* Well and substrate
* ----------------------------------------------------------------------------
* The kit's dummy resistors only sense a well bias that its coefficients
* multiply by zero, so they are left out.
rww   well w0 r={(rwell0 + rwellw*w + rwellnx*w/nx)*nx}
dsubw w1   well dsubw_hot off area={(nx*0.38u + nx*l + 1.11u)*(w + 0.97u)}
+ pj={2*((nx*0.38u + nx*l + 1.11u) + (w + 0.97u))}
rsubw w1   sub r={(rsubw0/sqrt(pow(nx, rsubwexp)))/(w + rsubwf)}

* only vj differs from the kit's dsubw
.model dsubw_hot d is=2.45E-17 jsw=5.959E-10 n=4 ns=1.029 cjo=1.444E-15 vj=0.457
+ m=0.1052 cjp=1.117E-09 php=0.457 mjsw=0.2595 fc=0.95 cta=1E-06

* ----------------------------------------------------------------------------
* Gate-to-gate coupling
* ----------------------------------------------------------------------------
ck_g12 g1 g2a c={(ck0 + ckw*w + ckwnx*w/nx)*nx}
rk     g2a g2 r={(rk0 + rkwnx/w)/nx}

* ----------------------------------------------------------------------------
* Kit model card
* ----------------------------------------------------------------------------
* Renamed only, because signoff reads an instance of a kit cell's name as a
* subcircuit call.
.model svaricap_card mosvar
+ version = 1.3
+ subversion = 0
+ revision = 0
+ level = 1000
+ tmin = -100
+ tmax = 500
+ vmax = 1E+04
+ tr = 27
+ lmin = 2.99E-07
+ lmax = 8.1E-07
+ wmin = 3.7E-06
+ wmax = 9.8E-06
+ swres = 1
+ swigate = 1
+ type = -1
+ typep = -1
+ toxo = 'toxo*sg13g2_hv_svaricap_toxo'
+ tau = 0.1
+ vfbo = 'vfbo*sg13g2_hv_svaricap_vfbo'
+ nsubo = 3.802E+23
+ mnsubo = 1
+ dnsubo = 0
+ vnsubo = 0
+ nslpo = 0.1
+ npo = 1E+27
+ qmc = 1
+ dlq = '4.31E-10*sg13g2_hv_svaricap_dlq'
+ dwq = '-1.081E-07*sg13g2_hv_svaricap_dwq'
+ dwr = 0
+ cfrl = 1.856E-09
+ cfrw = 3.155E-11
+ rshg = 0
+ rpv = 0
+ rend = 0.0003795
+ rshs = 727.8
+ uac = 0.06
+ uacred = 0
+ stvfb = 0
+ strshg = 0
+ strpv = 0
+ strend = 0
+ strshs = 0
+ stuac = 40
+ feta = 1
+ chibo = 3.1
+ chibpo = 4.5
+ stig = 2
+ lov = 0
+ novo = 1.311E+25
+ iginvlw = 0
+ igovw = 0
+ gcoo = 0
+ gc2o = 0.375
+ gc3o = 0.063
+ igchvlw = 0
+ igovhvw = 0
+ gcohvo = 0
+ gc2hvo = 0.375
+ gc3hvo = 0.063
*+ minr = 0.001
*+ igmax = 1E-05
+ igmax = 1E-02

.ends qd_varactor
