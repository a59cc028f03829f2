* ============================================================================
* iq_state.sp      Settled state of the iq bench
* ============================================================================
* Written by quelldrift/bench/iq_state.py from benches/iq_state.sp and
* benches/iq_state/*.txt (make iq-state).

.csparam iq_state_found = {(qcoil == 10) + (qcoil == 11) + (qcoil == 12)}

* node voltages
.ic v(band0) = {qcoil == 10 ? 1.138697 : qcoil == 12 ? 1.256827 : 1.20623}
.ic v(band1) = {qcoil == 10 ? 1.138502 : qcoil == 12 ? 1.2565 : 1.205926}
.ic v(band10) = {qcoil == 10 ? 1.138497 : qcoil == 12 ? 1.256496 : 1.20592}
.ic v(band11) = {qcoil == 10 ? 1.138497 : qcoil == 12 ? 1.256496 : 1.20592}
.ic v(band12) = {qcoil == 10 ? 1.138497 : qcoil == 12 ? 1.256496 : 1.20592}
.ic v(band13) = {qcoil == 10 ? 1.138504 : qcoil == 12 ? 1.256502 : 1.205931}
.ic v(band14) = {qcoil == 10 ? 1.138743 : qcoil == 12 ? 1.256893 : 1.20646}
.ic v(band15) = {qcoil == 10 ? -0.0006484817 : qcoil == 12 ? -0.001044537 : 0.006243744}
.ic v(band16) = {qcoil == 10 ? -0.0004308977 : qcoil == 12 ? -0.0007581862 : 0.006643427}
.ic v(band17) = {qcoil == 10 ? -0.0004229461 : qcoil == 12 ? -0.0007488648 : 0.006657883}
.ic v(band18) = {qcoil == 10 ? -0.0004227173 : qcoil == 12 ? -0.0007486075 : 0.006658306}
.ic v(band19) = {qcoil == 10 ? -0.0004227111 : qcoil == 12 ? -0.0007486008 : 0.006658317}
.ic v(band2) = {qcoil == 10 ? 1.138497 : qcoil == 12 ? 1.256496 : 1.20592}
.ic v(band20) = {qcoil == 10 ? -0.000422711 : qcoil == 12 ? -0.0007486006 : 0.006658318}
.ic v(band21) = {qcoil == 10 ? -0.000422711 : qcoil == 12 ? -0.0007486006 : 0.006658318}
.ic v(band22) = {qcoil == 10 ? -0.000422711 : qcoil == 12 ? -0.0007486006 : 0.006658318}
.ic v(band23) = {qcoil == 10 ? -0.000422711 : qcoil == 12 ? -0.0007486006 : 0.006658318}
.ic v(band24) = {qcoil == 10 ? -0.000422711 : qcoil == 12 ? -0.0007486006 : 0.006658318}
.ic v(band25) = {qcoil == 10 ? -0.000422711 : qcoil == 12 ? -0.0007486006 : 0.006658318}
.ic v(band26) = {qcoil == 10 ? -0.0004227111 : qcoil == 12 ? -0.0007486008 : 0.006658317}
.ic v(band27) = {qcoil == 10 ? -0.0004227167 : qcoil == 12 ? -0.0007486071 : 0.006658306}
.ic v(band28) = {qcoil == 10 ? -0.0004229188 : qcoil == 12 ? -0.0007488473 : 0.006657897}
.ic v(band29) = {qcoil == 10 ? -0.0004296388 : qcoil == 12 ? -0.0007573927 : 0.006644038}
.ic v(band3) = {qcoil == 10 ? 1.138497 : qcoil == 12 ? 1.256496 : 1.20592}
.ic v(band30) = {qcoil == 10 ? -0.0005830689 : qcoil == 12 ? -0.0009819091 : 0.006282912}
.ic v(band4) = {qcoil == 10 ? 1.138497 : qcoil == 12 ? 1.256496 : 1.20592}
.ic v(band5) = {qcoil == 10 ? 1.138497 : qcoil == 12 ? 1.256496 : 1.20592}
.ic v(band6) = {qcoil == 10 ? 1.138497 : qcoil == 12 ? 1.256496 : 1.20592}
.ic v(band7) = {qcoil == 10 ? 1.138497 : qcoil == 12 ? 1.256496 : 1.20592}
.ic v(band8) = {qcoil == 10 ? 1.138497 : qcoil == 12 ? 1.256496 : 1.20592}
.ic v(band9) = {qcoil == 10 ? 1.138497 : qcoil == 12 ? 1.256496 : 1.20592}
.ic v(clk0) = {qcoil == 10 ? 0.8285021 : qcoil == 12 ? 0.000326726 : 1.143758}
.ic v(clk180) = {qcoil == 10 ? 0.3426597 : qcoil == 12 ? 1.258738 : 0.154515}
.ic v(clk270) = {qcoil == 10 ? 1.088788 : qcoil == 12 ? 0.9290056 : 0.03156936}
.ic v(clk90) = {qcoil == 10 ? 0.08589327 : qcoil == 12 ? 0.523753 : 1.138199}
.ic v(div2) = {qcoil == 10 ? 0.1054457 : qcoil == 12 ? 0.0005169627 : -0.01751545}
.ic v(fine0) = {qcoil == 10 ? 1.139134 : qcoil == 12 ? 1.259632 : 1.203574}
.ic v(fine1) = {qcoil == 10 ? 1.138849 : qcoil == 12 ? 1.259339 : 1.203011}
.ic v(fine10) = {qcoil == 10 ? -0.0008023537 : qcoil == 12 ? -0.0001983765 : 0.002312761}
.ic v(fine11) = {qcoil == 10 ? -0.0008023429 : qcoil == 12 ? -0.0001983723 : 0.002312767}
.ic v(fine12) = {qcoil == 10 ? -0.0008027845 : qcoil == 12 ? -0.0001987117 : 0.002311823}
.ic v(fine13) = {qcoil == 10 ? -0.0008096371 : qcoil == 12 ? -0.0002050333 : 0.002296071}
.ic v(fine14) = {qcoil == 10 ? -0.0008486484 : qcoil == 12 ? -0.0002730506 : 0.002097881}
.ic v(fine2) = {qcoil == 10 ? 1.138837 : qcoil == 12 ? 1.259332 : 1.202992}
.ic v(fine3) = {qcoil == 10 ? 1.138837 : qcoil == 12 ? 1.259332 : 1.202991}
.ic v(fine4) = {qcoil == 10 ? 1.138837 : qcoil == 12 ? 1.259332 : 1.202992}
.ic v(fine5) = {qcoil == 10 ? 1.138847 : qcoil == 12 ? 1.259338 : 1.203007}
.ic v(fine6) = {qcoil == 10 ? 1.139042 : qcoil == 12 ? 1.259523 : 1.203347}
.ic v(fine7) = {qcoil == 10 ? -0.0009747568 : qcoil == 12 ? -0.0003442135 : 0.002036868}
.ic v(fine8) = {qcoil == 10 ? -0.0008145095 : qcoil == 12 ? -0.0002074316 : 0.002293195}
.ic v(fine9) = {qcoil == 10 ? -0.0008030087 : qcoil == 12 ? -0.000198815 : 0.002311692}
.ic v(gin) = {qcoil == 10 ? 0.6233236 : qcoil == 12 ? 1.236267 : 1.09508}
.ic v(gip) = {qcoil == 10 ? 0.6170283 : qcoil == 12 ? 0.387081 : 0.307486}
.ic v(gqn) = {qcoil == 10 ? 0.4138614 : qcoil == 12 ? 0.857997 : 0.4015416}
.ic v(gqp) = {qcoil == 10 ? 1.250546 : qcoil == 12 ? 0.2867359 : 0.9936081}
.ic v(in) = {qcoil == 10 ? 0.2740986 : qcoil == 12 ? 0.02247216 : -0.009261217}
.ic v(ip) = {qcoil == 10 ? 0.2397277 : qcoil == 12 ? 0.9784827 : 0.7800218}
.ic v(iref) = {qcoil == 10 ? 0.5435066 : qcoil == 12 ? 0.6899212 : 0.603446}
.ic v(order) = {qcoil == 10 ? 4.84227e-05 : qcoil == 12 ? 4.210518e-05 : -0.0001179756}
.ic v(qn) = {qcoil == 10 ? 0.925776 : qcoil == 12 ? 0.01271668 : 0.7440173}
.ic v(qp) = {qcoil == 10 ? 0.01995012 : qcoil == 12 ? 0.5687238 : 0.05134418}
.ic v(vbn) = {qcoil == 10 ? 0.4566479 : qcoil == 12 ? 0.4389237 : 0.4577777}
.ic v(vg) = {qcoil == 10 ? 0.7127474 : qcoil == 12 ? 0.708943 : 0.7163206}
.ic v(vmid) = {qcoil == 10 ? 0.5503735 : qcoil == 12 ? 0.6107491 : 0.5798854}
.ic v(vref_hi) = {qcoil == 10 ? 0.7353413 : qcoil == 12 ? 0.8131016 : 0.774211}
.ic v(vref_lo) = {qcoil == 10 ? 0.3558091 : qcoil == 12 ? 0.3934322 : 0.3746162}
.ic v(vtune) = {qcoil == 10 ? 0.5529021 : qcoil == 12 ? 0.6150171 : 0.5824489}
.ic v(xbias.da) = {qcoil == 10 ? 0.3579427 : qcoil == 12 ? 0.3578432 : 0.3644911}
.ic v(xbias.drive) = {qcoil == 10 ? 0.4074055 : qcoil == 12 ? 0.3842242 : 0.4026188}
.ic v(xbias.enb) = {qcoil == 10 ? -1.888923e-05 : qcoil == 12 ? 2.179648e-05 : 2.276326e-05}
.ic v(xbias.l1) = {qcoil == 10 ? 0.02372061 : qcoil == 12 ? 0.02622876 : 0.02497437}
.ic v(xbias.l10) = {qcoil == 10 ? 0.2372062 : qcoil == 12 ? 0.2622876 : 0.2497439}
.ic v(xbias.l11) = {qcoil == 10 ? 0.2609268 : qcoil == 12 ? 0.2885164 : 0.2747183}
.ic v(xbias.l12) = {qcoil == 10 ? 0.2846473 : qcoil == 12 ? 0.3147452 : 0.2996928}
.ic v(xbias.l13) = {qcoil == 10 ? 0.3083679 : qcoil == 12 ? 0.3409741 : 0.3246673}
.ic v(xbias.l14) = {qcoil == 10 ? 0.3320885 : qcoil == 12 ? 0.367203 : 0.3496418}
.ic v(xbias.l16) = {qcoil == 10 ? 0.3795299 : qcoil == 12 ? 0.4196612 : 0.3995909}
.ic v(xbias.l17) = {qcoil == 10 ? 0.4032507 : qcoil == 12 ? 0.4458904 : 0.4245655}
.ic v(xbias.l18) = {qcoil == 10 ? 0.4269715 : qcoil == 12 ? 0.4721196 : 0.4495401}
.ic v(xbias.l19) = {qcoil == 10 ? 0.4506922 : qcoil == 12 ? 0.498349 : 0.4745147}
.ic v(xbias.l2) = {qcoil == 10 ? 0.04744122 : qcoil == 12 ? 0.05245752 : 0.04994875}
.ic v(xbias.l20) = {qcoil == 10 ? 0.474413 : qcoil == 12 ? 0.5245783 : 0.4994893}
.ic v(xbias.l21) = {qcoil == 10 ? 0.4981338 : qcoil == 12 ? 0.5508077 : 0.524464}
.ic v(xbias.l22) = {qcoil == 10 ? 0.5218545 : qcoil == 12 ? 0.5770371 : 0.5494387}
.ic v(xbias.l23) = {qcoil == 10 ? 0.5455753 : qcoil == 12 ? 0.6032665 : 0.5744134}
.ic v(xbias.l24) = {qcoil == 10 ? 0.569296 : qcoil == 12 ? 0.6294959 : 0.5993881}
.ic v(xbias.l25) = {qcoil == 10 ? 0.5930168 : qcoil == 12 ? 0.6557253 : 0.6243628}
.ic v(xbias.l26) = {qcoil == 10 ? 0.6167375 : qcoil == 12 ? 0.6819547 : 0.6493375}
.ic v(xbias.l27) = {qcoil == 10 ? 0.6404583 : qcoil == 12 ? 0.7081841 : 0.6743122}
.ic v(xbias.l28) = {qcoil == 10 ? 0.664179 : qcoil == 12 ? 0.7344135 : 0.6992869}
.ic v(xbias.l29) = {qcoil == 10 ? 0.6878998 : qcoil == 12 ? 0.7606428 : 0.7242616}
.ic v(xbias.l3) = {qcoil == 10 ? 0.07116184 : qcoil == 12 ? 0.07868629 : 0.07492313}
.ic v(xbias.l30) = {qcoil == 10 ? 0.7116205 : qcoil == 12 ? 0.7868722 : 0.7492363}
.ic v(xbias.l32) = {qcoil == 10 ? 0.759062 : qcoil == 12 ? 0.8393307 : 0.7991856}
.ic v(xbias.l33) = {qcoil == 10 ? 0.7827827 : qcoil == 12 ? 0.8655598 : 0.8241601}
.ic v(xbias.l34) = {qcoil == 10 ? 0.8065034 : qcoil == 12 ? 0.891789 : 0.8491347}
.ic v(xbias.l35) = {qcoil == 10 ? 0.8302241 : qcoil == 12 ? 0.9180181 : 0.8741093}
.ic v(xbias.l36) = {qcoil == 10 ? 0.8539448 : qcoil == 12 ? 0.9442472 : 0.8990838}
.ic v(xbias.l37) = {qcoil == 10 ? 0.8776656 : qcoil == 12 ? 0.9704763 : 0.9240584}
.ic v(xbias.l38) = {qcoil == 10 ? 0.9013862 : qcoil == 12 ? 0.9967054 : 0.949033}
.ic v(xbias.l39) = {qcoil == 10 ? 0.9251069 : qcoil == 12 ? 1.022934 : 0.9740077}
.ic v(xbias.l4) = {qcoil == 10 ? 0.09488246 : qcoil == 12 ? 0.1049151 : 0.09989751}
.ic v(xbias.l40) = {qcoil == 10 ? 0.9488275 : qcoil == 12 ? 1.049164 : 0.9989823}
.ic v(xbias.l41) = {qcoil == 10 ? 0.9725481 : qcoil == 12 ? 1.075393 : 1.023957}
.ic v(xbias.l42) = {qcoil == 10 ? 0.9962686 : qcoil == 12 ? 1.101622 : 1.048932}
.ic v(xbias.l43) = {qcoil == 10 ? 1.019989 : qcoil == 12 ? 1.127851 : 1.073907}
.ic v(xbias.l44) = {qcoil == 10 ? 1.04371 : qcoil == 12 ? 1.154081 : 1.098881}
.ic v(xbias.l45) = {qcoil == 10 ? 1.06743 : qcoil == 12 ? 1.18031 : 1.123856}
.ic v(xbias.l46) = {qcoil == 10 ? 1.091151 : qcoil == 12 ? 1.20654 : 1.14883}
.ic v(xbias.l47) = {qcoil == 10 ? 1.114873 : qcoil == 12 ? 1.23277 : 1.173803}
.ic v(xbias.l5) = {qcoil == 10 ? 0.1186031 : qcoil == 12 ? 0.1311438 : 0.1248719}
.ic v(xbias.l6) = {qcoil == 10 ? 0.1423237 : qcoil == 12 ? 0.1573726 : 0.1498463}
.ic v(xbias.l7) = {qcoil == 10 ? 0.1660443 : qcoil == 12 ? 0.1836013 : 0.1748207}
.ic v(xbias.l8) = {qcoil == 10 ? 0.1897649 : qcoil == 12 ? 0.2098301 : 0.1997951}
.ic v(xbias.l9) = {qcoil == 10 ? 0.2134856 : qcoil == 12 ? 0.2360588 : 0.2247695}
.ic v(xbias.ltop) = {qcoil == 10 ? 1.138595 : qcoil == 12 ? 1.259 : 1.198776}
.ic v(xbias.mbot) = {qcoil == 10 ? 0.019075 : qcoil == 12 ? 0.01630735 : 0.01641973}
.ic v(xbias.mtop) = {qcoil == 10 ? 1.122391 : qcoil == 12 ? 1.247301 : 1.184611}
.ic v(xbias.otsw) = {qcoil == 10 ? 1.132769 : qcoil == 12 ? 1.254319 : 1.193634}
.ic v(xbias.pgate) = {qcoil == 10 ? 0.5434551 : qcoil == 12 ? 0.6900465 : 0.6035661}
.ic v(xbias.sense) = {qcoil == 10 ? 0.3541688 : qcoil == 12 ? 0.392335 : 0.3733452}
.ic v(xbias.tail) = {qcoil == 10 ? 0.8213206 : qcoil == 12 ? 0.8757405 : 0.8615918}
.ic v(xbuf0.drive) = {qcoil == 10 ? 0.0730855 : qcoil == 12 ? 1.297294 : 1.002882}
.ic v(xbuf0.en_n) = {qcoil == 10 ? -0.01127208 : qcoil == 12 ? 0.01962627 : -0.00384219}
.ic v(xbuf0.foot_opp) = {qcoil == 10 ? 0.421194 : qcoil == 12 ? 0.5519453 : 0.4804661}
.ic v(xbuf0.foot_own) = {qcoil == 10 ? 0.04460751 : qcoil == 12 ? -0.001646343 : 0.02161231}
.ic v(xbuf0.gate_n) = {qcoil == 10 ? 0.4488542 : qcoil == 12 ? 0.4078118 : 0.2588213}
.ic v(xbuf0.gate_p) = {qcoil == 10 ? 0.4949107 : qcoil == 12 ? 1.071881 : 0.968299}
.ic v(xbuf0.head_opp) = {qcoil == 10 ? 0.6387867 : qcoil == 12 ? 0.8439498 : 0.6131188}
.ic v(xbuf0.head_own) = {qcoil == 10 ? 1.145217 : qcoil == 12 ? 1.148693 : 1.19413}
.ic v(xbuf0.inv_a) = {qcoil == 10 ? 0.2479554 : qcoil == 12 ? 1.197801 : -0.03337648}
.ic v(xbuf0.inv_b) = {qcoil == 10 ? 0.7632722 : qcoil == 12 ? 0.2240712 : 1.211351}
.ic v(xbuf0.opp) = {qcoil == 10 ? -0.02248773 : qcoil == 12 ? 0.06410274 : 0.01273356}
.ic v(xbuf0.opp_m) = {qcoil == 10 ? 0.9687755 : qcoil == 12 ? 1.088802 : 1.031796}
.ic v(xbuf0.opp_n) = {qcoil == 10 ? 1.117835 : qcoil == 12 ? 1.31349 : 1.169431}
.ic v(xbuf0.own) = {qcoil == 10 ? 1.149537 : qcoil == 12 ? 1.253639 : 1.191779}
.ic v(xbuf0.own_m) = {qcoil == 10 ? 0.008617266 : qcoil == 12 ? -0.01651712 : 0.003797663}
.ic v(xbuf0.own_n) = {qcoil == 10 ? 0.01731997 : qcoil == 12 ? -0.03271688 : 0.00725805}
.ic v(xbuf0.pick) = {qcoil == 10 ? 0.588462 : qcoil == 12 ? 0.7090513 : 0.09189119}
.ic v(xbuf0.rx_a) = {qcoil == 10 ? 0.9884109 : qcoil == 12 ? 0.05713279 : 0.8290622}
.ic v(xbuf0.rx_b) = {qcoil == 10 ? 0.0202357 : qcoil == 12 ? 1.267566 : 0.4973651}
.ic v(xbuf0.sel_n) = {qcoil == 10 ? 1.140537 : qcoil == 12 ? 1.259599 : 1.19955}
.ic v(xbuf180.drive) = {qcoil == 10 ? 1.036301 : qcoil == 12 ? -0.01447041 : 0.1086313}
.ic v(xbuf180.en_n) = {qcoil == 10 ? 0.01183409 : qcoil == 12 ? -0.01490997 : 0.002098342}
.ic v(xbuf180.foot_opp) = {qcoil == 10 ? 0.5716259 : qcoil == 12 ? 0.4511272 : 0.6611532}
.ic v(xbuf180.foot_own) = {qcoil == 10 ? -0.0002155573 : qcoil == 12 ? 0.07125765 : 0.005729422}
.ic v(xbuf180.gate_n) = {qcoil == 10 ? 0.4973741 : qcoil == 12 ? 1.073717 : 0.9788404}
.ic v(xbuf180.gate_p) = {qcoil == 10 ? 0.4544918 : qcoil == 12 ? 0.3902646 : 0.2661928}
.ic v(xbuf180.head_opp) = {qcoil == 10 ? 0.7938209 : qcoil == 12 ? 0.7409789 : 0.8121953}
.ic v(xbuf180.head_own) = {qcoil == 10 ? 1.074968 : qcoil == 12 ? 1.266499 : 1.175543}
.ic v(xbuf180.inv_a) = {qcoil == 10 ? 0.9924645 : qcoil == 12 ? 0.05635967 : 1.271901}
.ic v(xbuf180.inv_b) = {qcoil == 10 ? 0.4597446 : qcoil == 12 ? 0.9253885 : -0.00307264}
.ic v(xbuf180.opp) = {qcoil == 10 ? 0.0190888 : qcoil == 12 ? -0.02942687 : 0.01122809}
.ic v(xbuf180.opp_m) = {qcoil == 10 ? 0.968797 : qcoil == 12 ? 1.08871 : 1.031752}
.ic v(xbuf180.opp_n) = {qcoil == 10 ? 1.177393 : qcoil == 12 ? 1.245279 : 1.217824}
.ic v(xbuf180.own) = {qcoil == 10 ? 1.130396 : qcoil == 12 ? 1.276177 : 1.200222}
.ic v(xbuf180.own_m) = {qcoil == 10 ? -0.006271541 : qcoil == 12 ? 0.007575777 : 0.004707147}
.ic v(xbuf180.own_n) = {qcoil == 10 ? -0.01214169 : qcoil == 12 ? 0.01507138 : 0.009771623}
.ic v(xbuf180.pick) = {qcoil == 10 ? 0.602233 : qcoil == 12 ? 0.6495873 : 1.081282}
.ic v(xbuf180.rx_a) = {qcoil == 10 ? 0.1273411 : qcoil == 12 ? 1.14179 : 0.6006398}
.ic v(xbuf180.rx_b) = {qcoil == 10 ? 1.083426 : qcoil == 12 ? -0.01416723 : 0.9487869}
.ic v(xbuf180.sel_n) = {qcoil == 10 ? 1.140288 : qcoil == 12 ? 1.260374 : 1.201048}
.ic v(xbuf270.drive) = {qcoil == 10 ? 0.7531046 : qcoil == 12 ? 0.03818572 : 1.207483}
.ic v(xbuf270.en_n) = {qcoil == 10 ? -0.001521857 : qcoil == 12 ? 0.001644844 : 0.0139164}
.ic v(xbuf270.foot_opp) = {qcoil == 10 ? 0.4729971 : qcoil == 12 ? 0.745411 : 0.447006}
.ic v(xbuf270.foot_own) = {qcoil == 10 ? 0.02457653 : qcoil == 12 ? 0.003175772 : -0.001745026}
.ic v(xbuf270.gate_n) = {qcoil == 10 ? 0.2719258 : qcoil == 12 ? 0.8571676 : 0.3758167}
.ic v(xbuf270.gate_p) = {qcoil == 10 ? 1.0375 : qcoil == 12 ? 0.3061606 : 0.860114}
.ic v(xbuf270.head_opp) = {qcoil == 10 ? 0.6002228 : qcoil == 12 ? 0.8240266 : 0.8160395}
.ic v(xbuf270.head_own) = {qcoil == 10 ? 1.106993 : qcoil == 12 ? 1.263898 : 1.11114}
.ic v(xbuf270.inv_a) = {qcoil == 10 ? -0.03828747 : qcoil == 12 ? 1.313972 : 1.02193}
.ic v(xbuf270.inv_b) = {qcoil == 10 ? 1.048961 : qcoil == 12 ? 0.001980701 : 0.4690961}
.ic v(xbuf270.opp) = {qcoil == 10 ? 0.008231815 : qcoil == 12 ? 0.009541604 : 0.02489145}
.ic v(xbuf270.opp_m) = {qcoil == 10 ? 0.9687984 : qcoil == 12 ? 1.088764 : 1.031809}
.ic v(xbuf270.opp_n) = {qcoil == 10 ? 1.115329 : qcoil == 12 ? 1.277329 : 1.240167}
.ic v(xbuf270.own) = {qcoil == 10 ? 1.136197 : qcoil == 12 ? 1.261115 : 1.189559}
.ic v(xbuf270.own_m) = {qcoil == 10 ? -0.0009200969 : qcoil == 12 ? 0.009232497 : -0.01120201}
.ic v(xbuf270.own_n) = {qcoil == 10 ? -0.00311562 : qcoil == 12 ? 0.01875049 : -0.02237496}
.ic v(xbuf270.pick) = {qcoil == 10 ? 0.2000095 : qcoil == 12 ? 1.257741 : 0.5295167}
.ic v(xbuf270.rx_a) = {qcoil == 10 ? 0.3401004 : qcoil == 12 ? 0.4724455 : 0.05219696}
.ic v(xbuf270.rx_b) = {qcoil == 10 ? 0.6879471 : qcoil == 12 ? 1.130439 : 1.157262}
.ic v(xbuf270.sel_n) = {qcoil == 10 ? 1.138606 : qcoil == 12 ? 1.260638 : 1.199787}
.ic v(xbuf90.drive) = {qcoil == 10 ? 0.3357028 : qcoil == 12 ? 1.201235 : 0.001055402}
.ic v(xbuf90.en_n) = {qcoil == 10 ? 0.0004158721 : qcoil == 12 ? -0.00214641 : -0.01163794}
.ic v(xbuf90.foot_opp) = {qcoil == 10 ? 0.5647706 : qcoil == 12 ? 0.5154821 : 0.4340898}
.ic v(xbuf90.foot_own) = {qcoil == 10 ? 0.01658439 : qcoil == 12 ? 0.0105314 : 0.04862855}
.ic v(xbuf90.gate_n) = {qcoil == 10 ? 1.042131 : qcoil == 12 ? 0.3077988 : 0.8593258}
.ic v(xbuf90.gate_p) = {qcoil == 10 ? 0.280964 : qcoil == 12 ? 0.8448902 : 0.369234}
.ic v(xbuf90.head_opp) = {qcoil == 10 ? 0.711954 : qcoil == 12 ? 0.5967761 : 0.7441964}
.ic v(xbuf90.head_own) = {qcoil == 10 ? 1.096134 : qcoil == 12 ? 1.257582 : 1.205434}
.ic v(xbuf90.inv_a) = {qcoil == 10 ? 1.121339 : qcoil == 12 ? -0.009870758 : 0.2160312}
.ic v(xbuf90.inv_b) = {qcoil == 10 ? 0.0236412 : qcoil == 12 ? 1.290736 : 0.72427}
.ic v(xbuf90.opp) = {qcoil == 10 ? -0.008204839 : qcoil == 12 ? 0.01497192 : -0.02690933}
.ic v(xbuf90.opp_m) = {qcoil == 10 ? 0.9687574 : qcoil == 12 ? 1.088824 : 1.031741}
.ic v(xbuf90.opp_n) = {qcoil == 10 ? 1.137669 : qcoil == 12 ? 1.231701 : 1.193693}
.ic v(xbuf90.own) = {qcoil == 10 ? 1.14235 : qcoil == 12 ? 1.247539 : 1.211142}
.ic v(xbuf90.own_m) = {qcoil == 10 ? -0.0005777366 : qcoil == 12 ? 0.00284908 : 0.009214491}
.ic v(xbuf90.own_n) = {qcoil == 10 ? -0.001039006 : qcoil == 12 ? 0.005547826 : 0.01881112}
.ic v(xbuf90.pick) = {qcoil == 10 ? 0.875184 : qcoil == 12 ? 0.03590563 : 0.70535}
.ic v(xbuf90.rx_a) = {qcoil == 10 ? 0.7771021 : qcoil == 12 ? 1.08668 : 1.058864}
.ic v(xbuf90.rx_b) = {qcoil == 10 ? 0.4195043 : qcoil == 12 ? 0.4401311 : -0.01137995}
.ic v(xbuf90.sel_n) = {qcoil == 10 ? 1.140227 : qcoil == 12 ? 1.259796 : 1.200821}
.ic v(xcoils.ctr) = {qcoil == 10 ? 0.3546808 : qcoil == 12 ? 0.4124734 : 0.4076409}
.ic v(xcore.xbi0_a) = {qcoil == 10 ? -0.05002848 : qcoil == 12 ? 0.04542254 : 0.008878183}
.ic v(xcore.xbi0_b) = {qcoil == 10 ? -0.07246943 : qcoil == 12 ? 0.05176856 : -0.002505029}
.ic v(xcore.xbi10_a) = {qcoil == 10 ? -0.05025848 : qcoil == 12 ? 0.04377757 : 0.007521367}
.ic v(xcore.xbi10_b) = {qcoil == 10 ? -0.07263488 : qcoil == 12 ? 0.05011743 : -0.003862398}
.ic v(xcore.xbi11_a) = {qcoil == 10 ? -0.05025848 : qcoil == 12 ? 0.04377758 : 0.00752138}
.ic v(xcore.xbi11_b) = {qcoil == 10 ? -0.07263488 : qcoil == 12 ? 0.05011744 : -0.003862386}
.ic v(xcore.xbi12_a) = {qcoil == 10 ? -0.05025842 : qcoil == 12 ? 0.04377837 : 0.007522079}
.ic v(xcore.xbi12_b) = {qcoil == 10 ? -0.07263484 : qcoil == 12 ? 0.05011825 : -0.003861713}
.ic v(xcore.xbi13_a) = {qcoil == 10 ? -0.05025756 : qcoil == 12 ? 0.04382344 : 0.007560737}
.ic v(xcore.xbi13_b) = {qcoil == 10 ? -0.07263556 : qcoil == 12 ? 0.05016459 : -0.003824562}
.ic v(xcore.xbi14_a) = {qcoil == 10 ? -0.05030845 : qcoil == 12 ? 0.04635289 : 0.009711888}
.ic v(xcore.xbi14_b) = {qcoil == 10 ? -0.07301464 : qcoil == 12 ? 0.05283537 : -0.001905132}
.ic v(xcore.xbi15_a) = {qcoil == 10 ? -0.07803558 : qcoil == 12 ? 0.3247076 : 0.2351255}
.ic v(xcore.xbi15_b) = {qcoil == 10 ? -0.06506535 : qcoil == 12 ? -0.194912 : -0.2170589}
.ic v(xcore.xbi16_a) = {qcoil == 10 ? -0.07783768 : qcoil == 12 ? 0.3331646 : 0.2419042}
.ic v(xcore.xbi16_b) = {qcoil == 10 ? -0.06593188 : qcoil == 12 ? -0.1969959 : -0.21898}
.ic v(xcore.xbi17_a) = {qcoil == 10 ? -0.07782267 : qcoil == 12 ? 0.333415 : 0.2420996}
.ic v(xcore.xbi17_b) = {qcoil == 10 ? -0.06595992 : qcoil == 12 ? -0.1970129 : -0.218999}
.ic v(xcore.xbi18_a) = {qcoil == 10 ? -0.07782219 : qcoil == 12 ? 0.3334222 : 0.2421051}
.ic v(xcore.xbi18_b) = {qcoil == 10 ? -0.06596067 : qcoil == 12 ? -0.197013 : -0.2189992}
.ic v(xcore.xbi19_a) = {qcoil == 10 ? -0.07782218 : qcoil == 12 ? 0.3334225 : 0.2421052}
.ic v(xcore.xbi19_b) = {qcoil == 10 ? -0.06596069 : qcoil == 12 ? -0.197013 : -0.2189992}
.ic v(xcore.xbi1_a) = {qcoil == 10 ? -0.05025307 : qcoil == 12 ? 0.04380678 : 0.007545676}
.ic v(xcore.xbi1_b) = {qcoil == 10 ? -0.07263064 : qcoil == 12 ? 0.05014723 : -0.003838528}
.ic v(xcore.xbi20_a) = {qcoil == 10 ? -0.07782218 : qcoil == 12 ? 0.3334225 : 0.2421053}
.ic v(xcore.xbi20_b) = {qcoil == 10 ? -0.06596069 : qcoil == 12 ? -0.197013 : -0.2189992}
.ic v(xcore.xbi21_a) = {qcoil == 10 ? -0.07782218 : qcoil == 12 ? 0.3334225 : 0.2421053}
.ic v(xcore.xbi21_b) = {qcoil == 10 ? -0.06596069 : qcoil == 12 ? -0.197013 : -0.2189992}
.ic v(xcore.xbi22_a) = {qcoil == 10 ? -0.07782218 : qcoil == 12 ? 0.3334225 : 0.2421053}
.ic v(xcore.xbi22_b) = {qcoil == 10 ? -0.06596069 : qcoil == 12 ? -0.197013 : -0.2189992}
.ic v(xcore.xbi23_a) = {qcoil == 10 ? -0.07782218 : qcoil == 12 ? 0.3334225 : 0.2421053}
.ic v(xcore.xbi23_b) = {qcoil == 10 ? -0.06596069 : qcoil == 12 ? -0.197013 : -0.2189992}
.ic v(xcore.xbi24_a) = {qcoil == 10 ? -0.07782218 : qcoil == 12 ? 0.3334225 : 0.2421053}
.ic v(xcore.xbi24_b) = {qcoil == 10 ? -0.06596069 : qcoil == 12 ? -0.197013 : -0.2189992}
.ic v(xcore.xbi25_a) = {qcoil == 10 ? -0.07782218 : qcoil == 12 ? 0.3334225 : 0.2421053}
.ic v(xcore.xbi25_b) = {qcoil == 10 ? -0.06596069 : qcoil == 12 ? -0.197013 : -0.2189992}
.ic v(xcore.xbi26_a) = {qcoil == 10 ? -0.07782218 : qcoil == 12 ? 0.3334225 : 0.2421052}
.ic v(xcore.xbi26_b) = {qcoil == 10 ? -0.06596069 : qcoil == 12 ? -0.197013 : -0.2189992}
.ic v(xcore.xbi27_a) = {qcoil == 10 ? -0.07782219 : qcoil == 12 ? 0.3334223 : 0.2421051}
.ic v(xcore.xbi27_b) = {qcoil == 10 ? -0.06596067 : qcoil == 12 ? -0.197013 : -0.2189992}
.ic v(xcore.xbi28_a) = {qcoil == 10 ? -0.07782245 : qcoil == 12 ? 0.3334157 : 0.2421003}
.ic v(xcore.xbi28_b) = {qcoil == 10 ? -0.06596001 : qcoil == 12 ? -0.1970129 : -0.218999}
.ic v(xcore.xbi29_a) = {qcoil == 10 ? -0.07782972 : qcoil == 12 ? 0.3331899 : 0.241927}
.ic v(xcore.xbi29_b) = {qcoil == 10 ? -0.06593484 : qcoil == 12 ? -0.1969971 : -0.2189814}
.ic v(xcore.xbi2_a) = {qcoil == 10 ? -0.05025837 : qcoil == 12 ? 0.04377808 : 0.0075218}
.ic v(xcore.xbi2_b) = {qcoil == 10 ? -0.07263478 : qcoil == 12 ? 0.05011796 : -0.003861974}
.ic v(xcore.xbi30_a) = {qcoil == 10 ? -0.07781375 : qcoil == 12 ? 0.325514 : 0.2358784}
.ic v(xcore.xbi30_b) = {qcoil == 10 ? -0.06508475 : qcoil == 12 ? -0.1952595 : -0.2173343}
.ic v(xcore.xbi3_a) = {qcoil == 10 ? -0.05025848 : qcoil == 12 ? 0.04377758 : 0.007521375}
.ic v(xcore.xbi3_b) = {qcoil == 10 ? -0.07263488 : qcoil == 12 ? 0.05011744 : -0.003862391}
.ic v(xcore.xbi4_a) = {qcoil == 10 ? -0.05025848 : qcoil == 12 ? 0.04377757 : 0.007521367}
.ic v(xcore.xbi4_b) = {qcoil == 10 ? -0.07263488 : qcoil == 12 ? 0.05011743 : -0.003862398}
.ic v(xcore.xbi5_a) = {qcoil == 10 ? -0.05025848 : qcoil == 12 ? 0.04377757 : 0.007521367}
.ic v(xcore.xbi5_b) = {qcoil == 10 ? -0.07263488 : qcoil == 12 ? 0.05011743 : -0.003862398}
.ic v(xcore.xbi6_a) = {qcoil == 10 ? -0.05025848 : qcoil == 12 ? 0.04377757 : 0.007521367}
.ic v(xcore.xbi6_b) = {qcoil == 10 ? -0.07263488 : qcoil == 12 ? 0.05011743 : -0.003862398}
.ic v(xcore.xbi7_a) = {qcoil == 10 ? -0.05025848 : qcoil == 12 ? 0.04377757 : 0.007521367}
.ic v(xcore.xbi7_b) = {qcoil == 10 ? -0.07263488 : qcoil == 12 ? 0.05011743 : -0.003862398}
.ic v(xcore.xbi8_a) = {qcoil == 10 ? -0.05025848 : qcoil == 12 ? 0.04377757 : 0.007521367}
.ic v(xcore.xbi8_b) = {qcoil == 10 ? -0.07263488 : qcoil == 12 ? 0.05011743 : -0.003862398}
.ic v(xcore.xbi9_a) = {qcoil == 10 ? -0.05025848 : qcoil == 12 ? 0.04377757 : 0.007521367}
.ic v(xcore.xbi9_b) = {qcoil == 10 ? -0.07263488 : qcoil == 12 ? 0.05011743 : -0.003862398}
.ic v(xcore.xbq0_a) = {qcoil == 10 ? 0.06190917 : qcoil == 12 ? -0.05388519 : 0.01299733}
.ic v(xcore.xbq0_b) = {qcoil == 10 ? 0.06191849 : qcoil == 12 ? -0.06644562 : 0.00254878}
.ic v(xcore.xbq10_a) = {qcoil == 10 ? 0.06357128 : qcoil == 12 ? -0.05519446 : 0.01411152}
.ic v(xcore.xbq10_b) = {qcoil == 10 ? 0.0635683 : qcoil == 12 ? -0.06772738 : 0.003703753}
.ic v(xcore.xbq11_a) = {qcoil == 10 ? 0.06357128 : qcoil == 12 ? -0.05519445 : 0.01411151}
.ic v(xcore.xbq11_b) = {qcoil == 10 ? 0.06356829 : qcoil == 12 ? -0.06772737 : 0.003703749}
.ic v(xcore.xbq12_a) = {qcoil == 10 ? 0.06357087 : qcoil == 12 ? -0.05519396 : 0.01411124}
.ic v(xcore.xbq12_b) = {qcoil == 10 ? 0.06356788 : qcoil == 12 ? -0.0677269 : 0.003703469}
.ic v(xcore.xbq13_a) = {qcoil == 10 ? 0.06354261 : qcoil == 12 ? -0.05516777 : 0.01409078}
.ic v(xcore.xbq13_b) = {qcoil == 10 ? 0.06353927 : qcoil == 12 ? -0.06770199 : 0.003682734}
.ic v(xcore.xbq14_a) = {qcoil == 10 ? 0.06161675 : qcoil == 12 ? -0.05376645 : 0.01265141}
.ic v(xcore.xbq14_b) = {qcoil == 10 ? 0.0616163 : qcoil == 12 ? -0.06654566 : 0.002110111}
.ic v(xcore.xbq15_a) = {qcoil == 10 ? -0.1938834 : qcoil == 12 ? 0.08589945 : -0.1870339}
.ic v(xcore.xbq15_b) = {qcoil == 10 ? 0.3225627 : qcoil == 12 ? -0.2197931 : 0.1929266}
.ic v(xcore.xbq16_a) = {qcoil == 10 ? -0.1992159 : qcoil == 12 ? 0.09067056 : -0.1913667}
.ic v(xcore.xbq16_b) = {qcoil == 10 ? 0.3231476 : qcoil == 12 ? -0.2215386 : 0.1933024}
.ic v(xcore.xbq17_a) = {qcoil == 10 ? -0.1993405 : qcoil == 12 ? 0.09081918 : -0.1914704}
.ic v(xcore.xbq17_b) = {qcoil == 10 ? 0.323117 : qcoil == 12 ? -0.2215642 : 0.1932754}
.ic v(xcore.xbq18_a) = {qcoil == 10 ? -0.1993436 : qcoil == 12 ? 0.09082361 : -0.1914731}
.ic v(xcore.xbq18_b) = {qcoil == 10 ? 0.3231159 : qcoil == 12 ? -0.2215647 : 0.1932744}
.ic v(xcore.xbq19_a) = {qcoil == 10 ? -0.1993437 : qcoil == 12 ? 0.09082374 : -0.1914732}
.ic v(xcore.xbq19_b) = {qcoil == 10 ? 0.3231158 : qcoil == 12 ? -0.2215647 : 0.1932744}
.ic v(xcore.xbq1_a) = {qcoil == 10 ? 0.06354655 : qcoil == 12 ? -0.05517007 : 0.0140953}
.ic v(xcore.xbq1_b) = {qcoil == 10 ? 0.06354343 : qcoil == 12 ? -0.06770356 : 0.00368699}
.ic v(xcore.xbq20_a) = {qcoil == 10 ? -0.1993437 : qcoil == 12 ? 0.09082375 : -0.1914732}
.ic v(xcore.xbq20_b) = {qcoil == 10 ? 0.3231158 : qcoil == 12 ? -0.2215647 : 0.1932744}
.ic v(xcore.xbq21_a) = {qcoil == 10 ? -0.1993437 : qcoil == 12 ? 0.09082375 : -0.1914732}
.ic v(xcore.xbq21_b) = {qcoil == 10 ? 0.3231158 : qcoil == 12 ? -0.2215647 : 0.1932744}
.ic v(xcore.xbq22_a) = {qcoil == 10 ? -0.1993437 : qcoil == 12 ? 0.09082375 : -0.1914732}
.ic v(xcore.xbq22_b) = {qcoil == 10 ? 0.3231158 : qcoil == 12 ? -0.2215647 : 0.1932744}
.ic v(xcore.xbq23_a) = {qcoil == 10 ? -0.1993437 : qcoil == 12 ? 0.09082375 : -0.1914732}
.ic v(xcore.xbq23_b) = {qcoil == 10 ? 0.3231158 : qcoil == 12 ? -0.2215647 : 0.1932744}
.ic v(xcore.xbq24_a) = {qcoil == 10 ? -0.1993437 : qcoil == 12 ? 0.09082375 : -0.1914732}
.ic v(xcore.xbq24_b) = {qcoil == 10 ? 0.3231158 : qcoil == 12 ? -0.2215647 : 0.1932744}
.ic v(xcore.xbq25_a) = {qcoil == 10 ? -0.1993437 : qcoil == 12 ? 0.09082375 : -0.1914732}
.ic v(xcore.xbq25_b) = {qcoil == 10 ? 0.3231158 : qcoil == 12 ? -0.2215647 : 0.1932744}
.ic v(xcore.xbq26_a) = {qcoil == 10 ? -0.1993437 : qcoil == 12 ? 0.09082375 : -0.1914732}
.ic v(xcore.xbq26_b) = {qcoil == 10 ? 0.3231158 : qcoil == 12 ? -0.2215647 : 0.1932744}
.ic v(xcore.xbq27_a) = {qcoil == 10 ? -0.1993436 : qcoil == 12 ? 0.09082364 : -0.1914731}
.ic v(xcore.xbq27_b) = {qcoil == 10 ? 0.3231159 : qcoil == 12 ? -0.2215647 : 0.1932744}
.ic v(xcore.xbq28_a) = {qcoil == 10 ? -0.199341 : qcoil == 12 ? 0.09081995 : -0.1914708}
.ic v(xcore.xbq28_b) = {qcoil == 10 ? 0.3231168 : qcoil == 12 ? -0.2215642 : 0.1932752}
.ic v(xcore.xbq29_a) = {qcoil == 10 ? -0.1992346 : qcoil == 12 ? 0.09069632 : -0.1913799}
.ic v(xcore.xbq29_b) = {qcoil == 10 ? 0.3231419 : qcoil == 12 ? -0.2215398 : 0.1932976}
.ic v(xcore.xbq2_a) = {qcoil == 10 ? 0.06357092 : qcoil == 12 ? -0.05519402 : 0.01411129}
.ic v(xcore.xbq2_b) = {qcoil == 10 ? 0.06356793 : qcoil == 12 ? -0.06772694 : 0.003703513}
.ic v(xcore.xbq30_a) = {qcoil == 10 ? -0.1946787 : qcoil == 12 ? 0.08671305 : -0.1875852}
.ic v(xcore.xbq30_b) = {qcoil == 10 ? 0.3226563 : qcoil == 12 ? -0.219956 : 0.1930157}
.ic v(xcore.xbq3_a) = {qcoil == 10 ? 0.06357128 : qcoil == 12 ? -0.05519445 : 0.01411151}
.ic v(xcore.xbq3_b) = {qcoil == 10 ? 0.06356829 : qcoil == 12 ? -0.06772737 : 0.00370375}
.ic v(xcore.xbq4_a) = {qcoil == 10 ? 0.06357128 : qcoil == 12 ? -0.05519446 : 0.01411152}
.ic v(xcore.xbq4_b) = {qcoil == 10 ? 0.0635683 : qcoil == 12 ? -0.06772738 : 0.003703753}
.ic v(xcore.xbq5_a) = {qcoil == 10 ? 0.06357128 : qcoil == 12 ? -0.05519446 : 0.01411152}
.ic v(xcore.xbq5_b) = {qcoil == 10 ? 0.0635683 : qcoil == 12 ? -0.06772738 : 0.003703753}
.ic v(xcore.xbq6_a) = {qcoil == 10 ? 0.06357128 : qcoil == 12 ? -0.05519446 : 0.01411152}
.ic v(xcore.xbq6_b) = {qcoil == 10 ? 0.0635683 : qcoil == 12 ? -0.06772738 : 0.003703753}
.ic v(xcore.xbq7_a) = {qcoil == 10 ? 0.06357128 : qcoil == 12 ? -0.05519446 : 0.01411152}
.ic v(xcore.xbq7_b) = {qcoil == 10 ? 0.0635683 : qcoil == 12 ? -0.06772738 : 0.003703753}
.ic v(xcore.xbq8_a) = {qcoil == 10 ? 0.06357128 : qcoil == 12 ? -0.05519446 : 0.01411152}
.ic v(xcore.xbq8_b) = {qcoil == 10 ? 0.0635683 : qcoil == 12 ? -0.06772738 : 0.003703753}
.ic v(xcore.xbq9_a) = {qcoil == 10 ? 0.06357128 : qcoil == 12 ? -0.05519446 : 0.01411152}
.ic v(xcore.xbq9_b) = {qcoil == 10 ? 0.0635683 : qcoil == 12 ? -0.06772738 : 0.003703753}
.ic v(xcore.xfi0_a) = {qcoil == 10 ? -0.04301633 : qcoil == 12 ? 0.04293637 : 0.01128886}
.ic v(xcore.xfi0_b) = {qcoil == 10 ? -0.06717734 : qcoil == 12 ? 0.04962805 : -0.0008596157}
.ic v(xcore.xfi10_a) = {qcoil == 10 ? -0.06330414 : qcoil == 12 ? 0.2597083 : 0.1925971}
.ic v(xcore.xfi10_b) = {qcoil == 10 ? -0.06027307 : qcoil == 12 ? -0.1655457 : -0.1912802}
.ic v(xcore.xfi11_a) = {qcoil == 10 ? -0.06330387 : qcoil == 12 ? 0.2597086 : 0.1925975}
.ic v(xcore.xfi11_b) = {qcoil == 10 ? -0.06027305 : qcoil == 12 ? -0.1655457 : -0.1912802}
.ic v(xcore.xfi12_a) = {qcoil == 10 ? -0.06329901 : qcoil == 12 ? 0.2596783 : 0.1925755}
.ic v(xcore.xfi12_b) = {qcoil == 10 ? -0.060272 : qcoil == 12 ? -0.1655478 : -0.1912815}
.ic v(xcore.xfi13_a) = {qcoil == 10 ? -0.06319489 : qcoil == 12 ? 0.2591325 : 0.1921817}
.ic v(xcore.xfi13_b) = {qcoil == 10 ? -0.06024041 : qcoil == 12 ? -0.1655522 : -0.1912689}
.ic v(xcore.xfi14_a) = {qcoil == 10 ? -0.06095542 : qcoil == 12 ? 0.2493067 : 0.185118}
.ic v(xcore.xfi14_b) = {qcoil == 10 ? -0.05903944 : qcoil == 12 ? -0.163503 : -0.1887384}
.ic v(xcore.xfi1_a) = {qcoil == 10 ? -0.04273484 : qcoil == 12 ? 0.03729219 : 0.006414216}
.ic v(xcore.xfi1_b) = {qcoil == 10 ? -0.06607516 : qcoil == 12 ? 0.04362694 : -0.005103965}
.ic v(xcore.xfi2_a) = {qcoil == 10 ? -0.04273277 : qcoil == 12 ? 0.03709362 : 0.006237139}
.ic v(xcore.xfi2_b) = {qcoil == 10 ? -0.06606411 : qcoil == 12 ? 0.04342154 : -0.005271476}
.ic v(xcore.xfi3_a) = {qcoil == 10 ? -0.04273305 : qcoil == 12 ? 0.0370869 : 0.006230828}
.ic v(xcore.xfi3_b) = {qcoil == 10 ? -0.06606409 : qcoil == 12 ? 0.04341457 : -0.005277461}
.ic v(xcore.xfi4_a) = {qcoil == 10 ? -0.0427326 : qcoil == 12 ? 0.03709144 : 0.006235313}
.ic v(xcore.xfi4_b) = {qcoil == 10 ? -0.06606388 : qcoil == 12 ? 0.04341929 : -0.005273186}
.ic v(xcore.xfi5_a) = {qcoil == 10 ? -0.04272674 : qcoil == 12 ? 0.03722957 : 0.00636476}
.ic v(xcore.xfi5_b) = {qcoil == 10 ? -0.06606533 : qcoil == 12 ? 0.04356233 : -0.005149999}
.ic v(xcore.xfi6_a) = {qcoil == 10 ? -0.04269662 : qcoil == 12 ? 0.04115386 : 0.009955089}
.ic v(xcore.xfi6_b) = {qcoil == 10 ? -0.06670472 : qcoil == 12 ? 0.04775512 : -0.002010492}
.ic v(xcore.xfi7_a) = {qcoil == 10 ? -0.06269749 : qcoil == 12 ? 0.2476701 : 0.1825216}
.ic v(xcore.xfi7_b) = {qcoil == 10 ? -0.06003364 : qcoil == 12 ? -0.1631936 : -0.1891342}
.ic v(xcore.xfi8_a) = {qcoil == 10 ? -0.06329215 : qcoil == 12 ? 0.2590375 : 0.1920345}
.ic v(xcore.xfi8_b) = {qcoil == 10 ? -0.0602581 : qcoil == 12 ? -0.1655644 : -0.1912926}
.ic v(xcore.xfi9_a) = {qcoil == 10 ? -0.06330428 : qcoil == 12 ? 0.2596729 : 0.1925673}
.ic v(xcore.xfi9_b) = {qcoil == 10 ? -0.06027246 : qcoil == 12 ? -0.1655489 : -0.1912829}
.ic v(xcore.xfq0_a) = {qcoil == 10 ? 0.05232052 : qcoil == 12 ? -0.04391742 : 0.009162773}
.ic v(xcore.xfq0_b) = {qcoil == 10 ? 0.05260411 : qcoil == 12 ? -0.05758169 : -0.002189541}
.ic v(xcore.xfq10_a) = {qcoil == 10 ? -0.1579054 : qcoil == 12 ? 0.07247638 : -0.1512245}
.ic v(xcore.xfq10_b) = {qcoil == 10 ? 0.2866838 : qcoil == 12 ? -0.1950079 : 0.1654456}
.ic v(xcore.xfq11_a) = {qcoil == 10 ? -0.1579061 : qcoil == 12 ? 0.07247718 : -0.1512249}
.ic v(xcore.xfq11_b) = {qcoil == 10 ? 0.2866837 : qcoil == 12 ? -0.1950078 : 0.1654455}
.ic v(xcore.xfq12_a) = {qcoil == 10 ? -0.1578946 : qcoil == 12 ? 0.07246743 : -0.1512116}
.ic v(xcore.xfq12_b) = {qcoil == 10 ? 0.2866843 : qcoil == 12 ? -0.1950078 : 0.1654463}
.ic v(xcore.xfq13_a) = {qcoil == 10 ? -0.1576635 : qcoil == 12 ? 0.07231018 : -0.1509537}
.ic v(xcore.xfq13_b) = {qcoil == 10 ? 0.2866507 : qcoil == 12 ? -0.1949675 : 0.1654347}
.ic v(xcore.xfq14_a) = {qcoil == 10 ? -0.1528885 : qcoil == 12 ? 0.06975694 : -0.1458721}
.ic v(xcore.xfq14_b) = {qcoil == 10 ? 0.2828492 : qcoil == 12 ? -0.1918661 : 0.1633138}
.ic v(xcore.xfq1_a) = {qcoil == 10 ? 0.05667063 : qcoil == 12 ? -0.04683097 : 0.01253137}
.ic v(xcore.xfq1_b) = {qcoil == 10 ? 0.05693781 : qcoil == 12 ? -0.05984823 : 0.001507906}
.ic v(xcore.xfq2_a) = {qcoil == 10 ? 0.05680909 : qcoil == 12 ? -0.04694345 : 0.0126384}
.ic v(xcore.xfq2_b) = {qcoil == 10 ? 0.057078 : qcoil == 12 ? -0.05995248 : 0.001616745}
.ic v(xcore.xfq3_a) = {qcoil == 10 ? 0.05681339 : qcoil == 12 ? -0.0469477 : 0.01264164}
.ic v(xcore.xfq3_b) = {qcoil == 10 ? 0.05708235 : qcoil == 12 ? -0.05995644 : 0.00162005}
.ic v(xcore.xfq4_a) = {qcoil == 10 ? 0.05681004 : qcoil == 12 ? -0.04694433 : 0.01263926}
.ic v(xcore.xfq4_b) = {qcoil == 10 ? 0.05707896 : qcoil == 12 ? -0.05995326 : 0.001617593}
.ic v(xcore.xfq5_a) = {qcoil == 10 ? 0.05670082 : qcoil == 12 ? -0.04685225 : 0.01255895}
.ic v(xcore.xfq5_b) = {qcoil == 10 ? 0.05696838 : qcoil == 12 ? -0.05986693 : 0.001535214}
.ic v(xcore.xfq6_a) = {qcoil == 10 ? 0.05327633 : qcoil == 12 ? -0.0444249 : 0.0100423}
.ic v(xcore.xfq6_b) = {qcoil == 10 ? 0.05355756 : qcoil == 12 ? -0.05793035 : -0.001272965}
.ic v(xcore.xfq7_a) = {qcoil == 10 ? -0.1476082 : qcoil == 12 ? 0.06553836 : -0.1431042}
.ic v(xcore.xfq7_b) = {qcoil == 10 ? 0.2842995 : qcoil == 12 ? -0.1932668 : 0.1637156}
.ic v(xcore.xfq8_a) = {qcoil == 10 ? -0.1573928 : qcoil == 12 ? 0.0720599 : -0.1508102}
.ic v(xcore.xfq8_b) = {qcoil == 10 ? 0.286703 : qcoil == 12 ? -0.1950145 : 0.1654584}
.ic v(xcore.xfq9_a) = {qcoil == 10 ? -0.1578808 : qcoil == 12 ? 0.07245282 : -0.1512043}
.ic v(xcore.xfq9_b) = {qcoil == 10 ? 0.2866866 : qcoil == 12 ? -0.19501 : 0.1654476}
.ic v(xdiv2.ca) = {qcoil == 10 ? 0.443813 : qcoil == 12 ? 0.2780695 : 0.9837369}
.ic v(xdiv2.ctail) = {qcoil == 10 ? 0.3262803 : qcoil == 12 ? 0.2539385 : 0.3321143}
.ic v(xdiv2.holdm) = {qcoil == 10 ? 0.5496867 : qcoil == 12 ? 0.4135642 : 0.623515}
.ic v(xdiv2.holds) = {qcoil == 10 ? 0.6127957 : qcoil == 12 ? 0.6520658 : 0.3674163}
.ic v(xdiv2.ma) = {qcoil == 10 ? 0.4927286 : qcoil == 12 ? 0.635786 : 0.5182337}
.ic v(xdiv2.mn) = {qcoil == 10 ? 1.140669 : qcoil == 12 ? 1.132812 : 0.8414514}
.ic v(xdiv2.mp) = {qcoil == 10 ? 0.8778696 : qcoil == 12 ? 0.721229 : 1.000103}
.ic v(xdiv2.sn) = {qcoil == 10 ? 1.049554 : qcoil == 12 ? 0.9605035 : 1.086426}
.ic v(xdiv2.sp) = {qcoil == 10 ? 0.925696 : qcoil == 12 ? 1.00168 : 0.701139}
.ic v(xdiv2.tailm) = {qcoil == 10 ? 0.1071959 : qcoil == 12 ? 0.291141 : 0.2604002}
.ic v(xdiv2.tails) = {qcoil == 10 ? 0.1081091 : qcoil == 12 ? 0.2990126 : 0.2546182}
.ic v(xdiv2.trackm) = {qcoil == 10 ? 0.6120348 : qcoil == 12 ? 0.6506946 : 0.3764264}
.ic v(xdiv2.tracks) = {qcoil == 10 ? 0.5552622 : qcoil == 12 ? 0.427817 : 0.6255988}
.ic v(xdiv2.za) = {qcoil == 10 ? 1.08844 : qcoil == 12 ? 1.267055 : 0.4588391}
.ic v(xorder.hold) = {qcoil == 10 ? 0.2170162 : qcoil == 12 ? 0.5526129 : 0.9641778}
.ic v(xorder.hold_a) = {qcoil == 10 ? 0.869392 : qcoil == 12 ? 1.124902 : 0.04652478}
.ic v(xorder.lat_q) = {qcoil == 10 ? 0.004985641 : qcoil == 12 ? 0.005640936 : -0.01157266}
.ic v(xorder.lat_qb) = {qcoil == 10 ? 1.14181 : qcoil == 12 ? 1.259187 : 1.215682}
.ic v(xorder.lat_qb_x) = {qcoil == 10 ? 0.00123595 : qcoil == 12 ? 0.000949481 : -0.001922489}
.ic v(xorder.lat_qbm) = {qcoil == 10 ? 0.1550362 : qcoil == 12 ? 0.4064647 : 0.6633602}
.ic v(xorder.lat_qm) = {qcoil == 10 ? 0.003487101 : qcoil == 12 ? 0.003737838 : -0.008462874}
.ic v(xorder.out_a) = {qcoil == 10 ? 1.140505 : qcoil == 12 ? 1.260222 : 1.198462}
.ic v(xorder.sa_n) = {qcoil == 10 ? 1.124368 : qcoil == 12 ? 1.227092 : 1.310231}
.ic v(xorder.sa_p) = {qcoil == 10 ? -0.01330203 : qcoil == 12 ? -0.0828295 : 0.9883802}
.ic v(xorder.sa_tail) = {qcoil == 10 ? -0.0516475 : qcoil == 12 ? -0.05167468 : 0.1753353}
.ic v(xorder.sa_xn) = {qcoil == 10 ? -0.02464748 : qcoil == 12 ? -0.03985776 : 0.4543716}
.ic v(xorder.sa_xp) = {qcoil == 10 ? -0.02668922 : qcoil == 12 ? -0.08279024 : 1.014715}
.ic v(xorder.smp_d) = {qcoil == 10 ? 1.06609 : qcoil == 12 ? 1.240044 : 0.01163429}
.ic v(xorder.smp_d_a) = {qcoil == 10 ? 0.8509668 : qcoil == 12 ? -0.04379912 : 0.6446533}
.ic v(xorder.smp_d_m) = {qcoil == 10 ? 1.024452 : qcoil == 12 ? 1.254746 : -0.03555635}
.ic v(xorder.smp_d_q) = {qcoil == 10 ? 0.01569567 : qcoil == 12 ? 0.01095076 : 1.146588}
.ic v(xorder.smp_db) = {qcoil == 10 ? 0.280263 : qcoil == 12 ? 0.006507242 : 1.113198}
.ic v(xorder.smp_db_a) = {qcoil == 10 ? 0.2416872 : qcoil == 12 ? 1.2778 : 0.523945}
.ic v(xorder.smp_db_m) = {qcoil == 10 ? 0.2699797 : qcoil == 12 ? -0.0002009977 : 1.263257}
.ic v(xorder.smp_db_q) = {qcoil == 10 ? 1.051967 : qcoil == 12 ? 1.236064 : 0.01392948}
.ic v(xorder.track) = {qcoil == 10 ? 0.9136441 : qcoil == 12 ? 0.8357482 : 0.2371756}
.ic v(xorder.track_a) = {qcoil == 10 ? 0.1381734 : qcoil == 12 ? 0.0967345 : 1.122191}
.ic v(xorder.track_x) = {qcoil == 10 ? 0.04144235 : qcoil == 12 ? 1.026674 : 0.1039162}

* coil currents, each from a source across its inductor until 1 fs
istate_lpia xcoils.pia1 ip pwl(0 {qcoil == 10 ? -0.02437406 : qcoil == 12 ? 0.01105132 : -0.01922764} 1f {qcoil == 10 ? -0.02437406 : qcoil == 12 ? 0.01105132 : -0.01922764} 2f 0)
istate_lpib xcoils.pib1 xcoils.cti pwl(0 {qcoil == 10 ? -0.01891556 : qcoil == 12 ? 0.01450053 : -0.01047811} 1f {qcoil == 10 ? -0.01891556 : qcoil == 12 ? 0.01450053 : -0.01047811} 2f 0)
istate_lpqa xcoils.pqa1 qp pwl(0 {qcoil == 10 ? -0.005356889 : qcoil == 12 ? -0.02369537 : -0.01978934} 1f {qcoil == 10 ? -0.005356889 : qcoil == 12 ? -0.02369537 : -0.01978934} 2f 0)
istate_lpqb xcoils.pqb1 xcoils.ctq pwl(0 {qcoil == 10 ? 0.001390627 : qcoil == 12 ? -0.01632631 : -0.01735939} 1f {qcoil == 10 ? 0.001390627 : qcoil == 12 ? -0.01632631 : -0.01735939} 2f 0)
istate_lsia xcoils.sia1 gin pwl(0 {qcoil == 10 ? -0.004102641 : qcoil == 12 ? 0.00624235 : -0.00551226} 1f {qcoil == 10 ? -0.004102641 : qcoil == 12 ? 0.00624235 : -0.00551226} 2f 0)
istate_lsib xcoils.sib1 vg pwl(0 {qcoil == 10 ? -0.005077464 : qcoil == 12 ? 0.0004719705 : -0.0001249605} 1f {qcoil == 10 ? -0.005077464 : qcoil == 12 ? 0.0004719705 : -0.0001249605} 2f 0)
istate_lsqa xcoils.sqa1 gqn pwl(0 {qcoil == 10 ? -0.0003447673 : qcoil == 12 ? -0.00921995 : -0.001557871} 1f {qcoil == 10 ? -0.0003447673 : qcoil == 12 ? -0.00921995 : -0.001557871} 2f 0)
istate_lsqb xcoils.sqb1 vg pwl(0 {qcoil == 10 ? -4.12484e-05 : qcoil == 12 ? -0.004510009 : -0.005923856} 1f {qcoil == 10 ? -4.12484e-05 : qcoil == 12 ? -0.004510009 : -0.005923856} 2f 0)
istate_ltp xcoils.tp1 vosc pwl(0 {qcoil == 10 ? 0.0122112 : qcoil == 12 ? 0.01088103 : 0.01116758} 1f {qcoil == 10 ? 0.0122112 : qcoil == 12 ? 0.01088103 : 0.01116758} 2f 0)
istate_lxpia xcoils.cti xcoils.pia2 pwl(0 {qcoil == 10 ? -0.005519543 : qcoil == 12 ? -0.007844898 : -0.009761772} 1f {qcoil == 10 ? -0.005519543 : qcoil == 12 ? -0.007844898 : -0.009761772} 2f 0)
istate_lxpib in xcoils.pib2 pwl(0 {qcoil == 10 ? 3.89739e-05 : qcoil == 12 ? -0.002188775 : -0.004205846} 1f {qcoil == 10 ? 3.89739e-05 : qcoil == 12 ? -0.002188775 : -0.004205846} 2f 0)
istate_lxpqa xcoils.ctq xcoils.pqa2 pwl(0 {qcoil == 10 ? 0.002867621 : qcoil == 12 ? -0.008592048 : -0.0003705963} 1f {qcoil == 10 ? 0.002867621 : qcoil == 12 ? -0.008592048 : -0.0003705963} 2f 0)
istate_lxpqb qn xcoils.pqb2 pwl(0 {qcoil == 10 ? 0.009474419 : qcoil == 12 ? -0.003429109 : 0.005250246} 1f {qcoil == 10 ? 0.009474419 : qcoil == 12 ? -0.003429109 : 0.005250246} 2f 0)
istate_lxsia vg xcoils.sia2 pwl(0 {qcoil == 10 ? -0.0001785607 : qcoil == 12 ? -0.00147074 : -0.001735551} 1f {qcoil == 10 ? -0.0001785607 : qcoil == 12 ? -0.00147074 : -0.001735551} 2f 0)
istate_lxsib gip xcoils.sib2 pwl(0 {qcoil == 10 ? -0.0007229393 : qcoil == 12 ? -0.001051685 : -0.001568301} 1f {qcoil == 10 ? -0.0007229393 : qcoil == 12 ? -0.001051685 : -0.001568301} 2f 0)
istate_lxsqa vg xcoils.sqa2 pwl(0 {qcoil == 10 ? 0.001067772 : qcoil == 12 ? -0.001240561 : 0.0007397594} 1f {qcoil == 10 ? 0.001067772 : qcoil == 12 ? -0.001240561 : 0.0007397594} 2f 0)
istate_lxsqb gqp xcoils.sqb2 pwl(0 {qcoil == 10 ? 0.001664031 : qcoil == 12 ? -0.001740161 : 0.000489262} 1f {qcoil == 10 ? 0.001664031 : qcoil == 12 ? -0.001740161 : 0.000489262} 2f 0)
istate_lxtp xcoils.ctr xcoils.tp2 pwl(0 {qcoil == 10 ? 0.01216332 : qcoil == 12 ? 0.01082051 : 0.01118113} 1f {qcoil == 10 ? 0.01216332 : qcoil == 12 ? 0.01082051 : 0.01118113} 2f 0)
