* ============================================================================
* iq_state.sp      Settled state of the iq bench
* ============================================================================
* Written by quelldrift/bench/iq_state.py from benches/iq_state.sp and
* benches/iq_state/*.txt (make iq-state).

.csparam iq_state_found = {(qcoil == 10) + (qcoil == 11) + (qcoil == 12)}

* node voltages
.ic v(band0) = {qcoil == 10 ? 1.137291 : qcoil == 12 ? 1.255774 : 1.197103}
.ic v(band1) = {qcoil == 10 ? 1.137504 : qcoil == 12 ? 1.255261 : 1.196849}
.ic v(band10) = {qcoil == 10 ? 1.137507 : qcoil == 12 ? 1.255252 : 1.196843}
.ic v(band11) = {qcoil == 10 ? 1.137507 : qcoil == 12 ? 1.255252 : 1.196843}
.ic v(band12) = {qcoil == 10 ? 1.137507 : qcoil == 12 ? 1.255253 : 1.196844}
.ic v(band13) = {qcoil == 10 ? 1.137503 : qcoil == 12 ? 1.255263 : 1.196852}
.ic v(band14) = {qcoil == 10 ? 1.137212 : qcoil == 12 ? 1.255821 : 1.197146}
.ic v(band15) = {qcoil == 10 ? -0.002279749 : qcoil == 12 ? -0.00303721 : -0.001726143}
.ic v(band16) = {qcoil == 10 ? -0.002489945 : qcoil == 12 ? -0.002624006 : -0.001459248}
.ic v(band17) = {qcoil == 10 ? -0.002496009 : qcoil == 12 ? -0.002609497 : -0.001448911}
.ic v(band18) = {qcoil == 10 ? -0.002496155 : qcoil == 12 ? -0.002609065 : -0.001448593}
.ic v(band19) = {qcoil == 10 ? -0.002496159 : qcoil == 12 ? -0.002609053 : -0.001448584}
.ic v(band2) = {qcoil == 10 ? 1.137507 : qcoil == 12 ? 1.255253 : 1.196844}
.ic v(band20) = {qcoil == 10 ? -0.002496159 : qcoil == 12 ? -0.002609053 : -0.001448584}
.ic v(band21) = {qcoil == 10 ? -0.002496159 : qcoil == 12 ? -0.002609053 : -0.001448584}
.ic v(band22) = {qcoil == 10 ? -0.002496159 : qcoil == 12 ? -0.002609053 : -0.001448584}
.ic v(band23) = {qcoil == 10 ? -0.002496159 : qcoil == 12 ? -0.002609053 : -0.001448584}
.ic v(band24) = {qcoil == 10 ? -0.002496159 : qcoil == 12 ? -0.002609053 : -0.001448584}
.ic v(band25) = {qcoil == 10 ? -0.002496159 : qcoil == 12 ? -0.002609053 : -0.001448584}
.ic v(band26) = {qcoil == 10 ? -0.002496159 : qcoil == 12 ? -0.002609053 : -0.001448584}
.ic v(band27) = {qcoil == 10 ? -0.002496156 : qcoil == 12 ? -0.002609064 : -0.001448592}
.ic v(band28) = {qcoil == 10 ? -0.002496021 : qcoil == 12 ? -0.002609434 : -0.001448871}
.ic v(band29) = {qcoil == 10 ? -0.002490523 : qcoil == 12 ? -0.002621538 : -0.001457585}
.ic v(band3) = {qcoil == 10 ? 1.137507 : qcoil == 12 ? 1.255252 : 1.196843}
.ic v(band30) = {qcoil == 10 ? -0.002321254 : qcoil == 12 ? -0.002905599 : -0.001643528}
.ic v(band4) = {qcoil == 10 ? 1.137507 : qcoil == 12 ? 1.255252 : 1.196843}
.ic v(band5) = {qcoil == 10 ? 1.137507 : qcoil == 12 ? 1.255252 : 1.196843}
.ic v(band6) = {qcoil == 10 ? 1.137507 : qcoil == 12 ? 1.255252 : 1.196843}
.ic v(band7) = {qcoil == 10 ? 1.137507 : qcoil == 12 ? 1.255252 : 1.196843}
.ic v(band8) = {qcoil == 10 ? 1.137507 : qcoil == 12 ? 1.255252 : 1.196843}
.ic v(band9) = {qcoil == 10 ? 1.137507 : qcoil == 12 ? 1.255252 : 1.196843}
.ic v(clk0) = {qcoil == 10 ? -0.0385728 : qcoil == 12 ? 0.01244587 : 1.168528}
.ic v(clk180) = {qcoil == 10 ? 1.177649 : qcoil == 12 ? 1.203583 : 0.005556074}
.ic v(clk270) = {qcoil == 10 ? 0.7466284 : qcoil == 12 ? -0.02355555 : 0.9959657}
.ic v(clk90) = {qcoil == 10 ? 0.2891463 : qcoil == 12 ? 1.314783 : 0.1258965}
.ic v(div2) = {qcoil == 10 ? 0.9577044 : qcoil == 12 ? 1.2596 : -0.008918146}
.ic v(fine0) = {qcoil == 10 ? 1.139355 : qcoil == 12 ? 1.25772 : 1.198746}
.ic v(fine1) = {qcoil == 10 ? 1.139581 : qcoil == 12 ? 1.257296 : 1.198403}
.ic v(fine10) = {qcoil == 10 ? -0.0001755578 : qcoil == 12 ? -0.001914041 : -0.001043345}
.ic v(fine11) = {qcoil == 10 ? -0.0001755649 : qcoil == 12 ? -0.001914018 : -0.00104333}
.ic v(fine12) = {qcoil == 10 ? -0.0001754355 : qcoil == 12 ? -0.001914533 : -0.001043937}
.ic v(fine13) = {qcoil == 10 ? -0.0001725824 : qcoil == 12 ? -0.001922192 : -0.001052903}
.ic v(fine14) = {qcoil == 10 ? -0.0001440549 : qcoil == 12 ? -0.001941631 : -0.001105561}
.ic v(fine2) = {qcoil == 10 ? 1.139586 : qcoil == 12 ? 1.257282 : 1.198388}
.ic v(fine3) = {qcoil == 10 ? 1.139586 : qcoil == 12 ? 1.257281 : 1.198387}
.ic v(fine4) = {qcoil == 10 ? 1.139586 : qcoil == 12 ? 1.257282 : 1.198388}
.ic v(fine5) = {qcoil == 10 ? 1.139581 : qcoil == 12 ? 1.257294 : 1.1984}
.ic v(fine6) = {qcoil == 10 ? 1.13943 : qcoil == 12 ? 1.257601 : 1.198637}
.ic v(fine7) = {qcoil == 10 ? -5.732247e-05 : qcoil == 12 ? -0.002163524 : -0.001252206}
.ic v(fine8) = {qcoil == 10 ? -0.000169227 : qcoil == 12 ? -0.001931134 : -0.00105904}
.ic v(fine9) = {qcoil == 10 ? -0.0001752815 : qcoil == 12 ? -0.001914977 : -0.001044239}
.ic v(gin) = {qcoil == 10 ? 0.440906 : qcoil == 12 ? 1.382912 : 0.5956455}
.ic v(gip) = {qcoil == 10 ? 1.141536 : qcoil == 12 ? 0.3460917 : 0.5962356}
.ic v(gqn) = {qcoil == 10 ? 0.3612585 : qcoil == 12 ? 0.5304493 : 0.3857694}
.ic v(gqp) = {qcoil == 10 ? 0.8626642 : qcoil == 12 ? 0.6408263 : 1.33259}
.ic v(in) = {qcoil == 10 ? 0.8408999 : qcoil == 12 ? 0.009153646 : 0.2674055}
.ic v(ip) = {qcoil == 10 ? 0.03645574 : qcoil == 12 ? 1.108667 : 0.2330021}
.ic v(iref) = {qcoil == 10 ? 0.5434993 : qcoil == 12 ? 0.6899126 : 0.6034377}
.ic v(order) = {qcoil == 10 ? 0.000156118 : qcoil == 12 ? -9.990461e-05 : -1.392913e-05}
.ic v(qn) = {qcoil == 10 ? 0.5113953 : qcoil == 12 ? 0.3330025 : 1.023731}
.ic v(qp) = {qcoil == 10 ? 0.02213288 : qcoil == 12 ? 0.1803541 : 0.01278371}
.ic v(vbn) = {qcoil == 10 ? 0.4669953 : qcoil == 12 ? 0.4425607 : 0.4604459}
.ic v(vg) = {qcoil == 10 ? 0.7150536 : qcoil == 12 ? 0.7037793 : 0.7125666}
.ic v(vmid) = {qcoil == 10 ? 0.5504928 : qcoil == 12 ? 0.6108994 : 0.5800317}
.ic v(vref_hi) = {qcoil == 10 ? 0.7353413 : qcoil == 12 ? 0.8131016 : 0.774211}
.ic v(vref_lo) = {qcoil == 10 ? 0.3558096 : qcoil == 12 ? 0.3934312 : 0.3746158}
.ic v(vtune) = {qcoil == 10 ? 0.5512328 : qcoil == 12 ? 0.6179901 : 0.5841234}
.ic v(xbias.da) = {qcoil == 10 ? 0.3579181 : qcoil == 12 ? 0.3578672 : 0.3644987}
.ic v(xbias.drive) = {qcoil == 10 ? 0.4074129 : qcoil == 12 ? 0.3842284 : 0.4026243}
.ic v(xbias.enb) = {qcoil == 10 ? 1.310753e-05 : qcoil == 12 ? -2.280993e-05 : -9.455481e-06}
.ic v(xbias.l1) = {qcoil == 10 ? 0.02372062 : qcoil == 12 ? 0.02622878 : 0.02497439}
.ic v(xbias.l10) = {qcoil == 10 ? 0.2372062 : qcoil == 12 ? 0.2622879 : 0.2497439}
.ic v(xbias.l11) = {qcoil == 10 ? 0.2609268 : qcoil == 12 ? 0.2885167 : 0.2747183}
.ic v(xbias.l12) = {qcoil == 10 ? 0.2846475 : qcoil == 12 ? 0.3147454 : 0.2996927}
.ic v(xbias.l13) = {qcoil == 10 ? 0.3083681 : qcoil == 12 ? 0.340974 : 0.324667}
.ic v(xbias.l14) = {qcoil == 10 ? 0.3320888 : qcoil == 12 ? 0.3672027 : 0.3496414}
.ic v(xbias.l16) = {qcoil == 10 ? 0.3795302 : qcoil == 12 ? 0.4196608 : 0.3995905}
.ic v(xbias.l17) = {qcoil == 10 ? 0.4032509 : qcoil == 12 ? 0.4458903 : 0.4245652}
.ic v(xbias.l18) = {qcoil == 10 ? 0.4269716 : qcoil == 12 ? 0.4721198 : 0.4495399}
.ic v(xbias.l19) = {qcoil == 10 ? 0.4506923 : qcoil == 12 ? 0.4983493 : 0.4745146}
.ic v(xbias.l2) = {qcoil == 10 ? 0.04744123 : qcoil == 12 ? 0.05245757 : 0.04994878}
.ic v(xbias.l20) = {qcoil == 10 ? 0.474413 : qcoil == 12 ? 0.5245787 : 0.4994894}
.ic v(xbias.l21) = {qcoil == 10 ? 0.4981338 : qcoil == 12 ? 0.5508081 : 0.5244641}
.ic v(xbias.l22) = {qcoil == 10 ? 0.5218545 : qcoil == 12 ? 0.5770374 : 0.5494388}
.ic v(xbias.l23) = {qcoil == 10 ? 0.5455753 : qcoil == 12 ? 0.6032668 : 0.5744134}
.ic v(xbias.l24) = {qcoil == 10 ? 0.569296 : qcoil == 12 ? 0.6294961 : 0.5993881}
.ic v(xbias.l25) = {qcoil == 10 ? 0.5930168 : qcoil == 12 ? 0.6557254 : 0.6243628}
.ic v(xbias.l26) = {qcoil == 10 ? 0.6167375 : qcoil == 12 ? 0.6819548 : 0.6493375}
.ic v(xbias.l27) = {qcoil == 10 ? 0.6404583 : qcoil == 12 ? 0.7081841 : 0.6743122}
.ic v(xbias.l28) = {qcoil == 10 ? 0.664179 : qcoil == 12 ? 0.7344135 : 0.6992869}
.ic v(xbias.l29) = {qcoil == 10 ? 0.6878998 : qcoil == 12 ? 0.7606429 : 0.7242616}
.ic v(xbias.l3) = {qcoil == 10 ? 0.07116185 : qcoil == 12 ? 0.07868636 : 0.07492317}
.ic v(xbias.l30) = {qcoil == 10 ? 0.7116205 : qcoil == 12 ? 0.7868722 : 0.7492363}
.ic v(xbias.l32) = {qcoil == 10 ? 0.759062 : qcoil == 12 ? 0.8393307 : 0.7991855}
.ic v(xbias.l33) = {qcoil == 10 ? 0.7827827 : qcoil == 12 ? 0.8655598 : 0.8241601}
.ic v(xbias.l34) = {qcoil == 10 ? 0.8065034 : qcoil == 12 ? 0.891789 : 0.8491347}
.ic v(xbias.l35) = {qcoil == 10 ? 0.8302241 : qcoil == 12 ? 0.9180181 : 0.8741093}
.ic v(xbias.l36) = {qcoil == 10 ? 0.8539448 : qcoil == 12 ? 0.9442472 : 0.8990838}
.ic v(xbias.l37) = {qcoil == 10 ? 0.8776655 : qcoil == 12 ? 0.9704764 : 0.9240584}
.ic v(xbias.l38) = {qcoil == 10 ? 0.9013862 : qcoil == 12 ? 0.9967055 : 0.949033}
.ic v(xbias.l39) = {qcoil == 10 ? 0.9251069 : qcoil == 12 ? 1.022935 : 0.9740075}
.ic v(xbias.l4) = {qcoil == 10 ? 0.09488247 : qcoil == 12 ? 0.1049152 : 0.09989757}
.ic v(xbias.l40) = {qcoil == 10 ? 0.9488276 : qcoil == 12 ? 1.049164 : 0.998982}
.ic v(xbias.l41) = {qcoil == 10 ? 0.9725483 : qcoil == 12 ? 1.075393 : 1.023957}
.ic v(xbias.l42) = {qcoil == 10 ? 0.9962691 : qcoil == 12 ? 1.101622 : 1.048931}
.ic v(xbias.l43) = {qcoil == 10 ? 1.01999 : qcoil == 12 ? 1.127851 : 1.073906}
.ic v(xbias.l44) = {qcoil == 10 ? 1.043711 : qcoil == 12 ? 1.154079 : 1.09888}
.ic v(xbias.l45) = {qcoil == 10 ? 1.067432 : qcoil == 12 ? 1.180308 : 1.123855}
.ic v(xbias.l46) = {qcoil == 10 ? 1.091153 : qcoil == 12 ? 1.206538 : 1.14883}
.ic v(xbias.l47) = {qcoil == 10 ? 1.114874 : qcoil == 12 ? 1.232767 : 1.173805}
.ic v(xbias.l5) = {qcoil == 10 ? 0.1186031 : qcoil == 12 ? 0.131144 : 0.124872}
.ic v(xbias.l6) = {qcoil == 10 ? 0.1423237 : qcoil == 12 ? 0.1573728 : 0.1498464}
.ic v(xbias.l7) = {qcoil == 10 ? 0.1660443 : qcoil == 12 ? 0.1836016 : 0.1748208}
.ic v(xbias.l8) = {qcoil == 10 ? 0.189765 : qcoil == 12 ? 0.2098304 : 0.1997952}
.ic v(xbias.l9) = {qcoil == 10 ? 0.2134856 : qcoil == 12 ? 0.2360592 : 0.2247695}
.ic v(xbias.ltop) = {qcoil == 10 ? 1.138595 : qcoil == 12 ? 1.258997 : 1.198781}
.ic v(xbias.mbot) = {qcoil == 10 ? 0.01907923 : qcoil == 12 ? 0.01631139 : 0.01642391}
.ic v(xbias.mtop) = {qcoil == 10 ? 1.122394 : qcoil == 12 ? 1.247301 : 1.18462}
.ic v(xbias.otsw) = {qcoil == 10 ? 1.132771 : qcoil == 12 ? 1.254316 : 1.193634}
.ic v(xbias.pgate) = {qcoil == 10 ? 0.5435601 : qcoil == 12 ? 0.6898676 : 0.6034184}
.ic v(xbias.sense) = {qcoil == 10 ? 0.3542405 : qcoil == 12 ? 0.3922243 : 0.3732647}
.ic v(xbias.tail) = {qcoil == 10 ? 0.8213423 : qcoil == 12 ? 0.8757032 : 0.8615662}
.ic v(xbuf0.g1n) = {qcoil == 10 ? 0.329172 : qcoil == 12 ? 0.8671398 : 0.4928656}
.ic v(xbuf0.g1p) = {qcoil == 10 ? 0.7866564 : qcoil == 12 ? 0.4255942 : 0.7418706}
.ic v(xbuf0.gn) = {qcoil == 10 ? 1.528963 : qcoil == 12 ? 0.9555301 : 1.095642}
.ic v(xbuf0.gp) = {qcoil == 10 ? 0.8717483 : qcoil == 12 ? 1.803609 : 1.086649}
.ic v(xbuf0.on) = {qcoil == 10 ? 0.4481392 : qcoil == 12 ? 1.04023 : 0.5769377}
.ic v(xbuf0.op) = {qcoil == 10 ? 0.9789538 : qcoil == 12 ? 0.5063864 : 0.9480535}
.ic v(xbuf0.opp) = {qcoil == 10 ? 0.01420778 : qcoil == 12 ? 0.03234909 : -0.02745077}
.ic v(xbuf0.opp_m) = {qcoil == 10 ? 0.007522933 : qcoil == 12 ? 0.01593586 : -0.01357349}
.ic v(xbuf0.own) = {qcoil == 10 ? 1.153366 : qcoil == 12 ? 1.286154 : 1.168827}
.ic v(xbuf0.own_m) = {qcoil == 10 ? 0.9687741 : qcoil == 12 ? 1.08878 : 1.031779}
.ic v(xbuf0.s_opp) = {qcoil == 10 ? 0.9506089 : qcoil == 12 ? 1.022383 : 0.9220259}
.ic v(xbuf0.s_own) = {qcoil == 10 ? 0.327263 : qcoil == 12 ? 0.4040347 : 0.3072431}
.ic v(xbuf0.sel_n) = {qcoil == 10 ? 1.139757 : qcoil == 12 ? 1.26143 : 1.197535}
.ic v(xbuf0.t) = {qcoil == 10 ? 0.2956791 : qcoil == 12 ? 0.3750172 : 0.281354}
.ic v(xbuf0.x1n) = {qcoil == 10 ? 0.7475116 : qcoil == 12 ? 0.3860209 : 1.173213}
.ic v(xbuf0.x1p) = {qcoil == 10 ? 0.3777049 : qcoil == 12 ? 0.9312505 : 0.04357783}
.ic v(xbuf0.x2n) = {qcoil == 10 ? 1.09963 : qcoil == 12 ? 0.3579989 : 0.003022836}
.ic v(xbuf0.x2p) = {qcoil == 10 ? 0.1407412 : qcoil == 12 ? 1.173561 : 1.025076}
.ic v(xbuf0.x3) = {qcoil == 10 ? 1.018852 : qcoil == 12 ? -0.007071681 : 0.8260092}
.ic v(xbuf0.x4) = {qcoil == 10 ? 0.6385813 : qcoil == 12 ? 1.244039 : -0.02495938}
.ic v(xbuf180.g1n) = {qcoil == 10 ? 0.788871 : qcoil == 12 ? 0.4207015 : 0.7371316}
.ic v(xbuf180.g1p) = {qcoil == 10 ? 0.3319177 : qcoil == 12 ? 0.8600546 : 0.4890204}
.ic v(xbuf180.gn) = {qcoil == 10 ? 0.8719523 : qcoil == 12 ? 1.802913 : 1.086328}
.ic v(xbuf180.gp) = {qcoil == 10 ? 1.529184 : qcoil == 12 ? 0.9549981 : 1.095299}
.ic v(xbuf180.on) = {qcoil == 10 ? 0.981868 : qcoil == 12 ? 0.5029026 : 0.942544}
.ic v(xbuf180.op) = {qcoil == 10 ? 0.4497985 : qcoil == 12 ? 1.03474 : 0.5738827}
.ic v(xbuf180.opp) = {qcoil == 10 ? 0.0147065 : qcoil == 12 ? 0.03119156 : -0.02765939}
.ic v(xbuf180.opp_m) = {qcoil == 10 ? 0.0077541 : qcoil == 12 ? 0.01544436 : -0.01367107}
.ic v(xbuf180.own) = {qcoil == 10 ? 1.153895 : qcoil == 12 ? 1.285078 : 1.168034}
.ic v(xbuf180.own_m) = {qcoil == 10 ? 0.9687747 : qcoil == 12 ? 1.088775 : 1.031779}
.ic v(xbuf180.s_opp) = {qcoil == 10 ? 0.9511311 : qcoil == 12 ? 1.020675 : 0.9228185}
.ic v(xbuf180.s_own) = {qcoil == 10 ? 0.3278048 : qcoil == 12 ? 0.4026575 : 0.3066665}
.ic v(xbuf180.sel_n) = {qcoil == 10 ? 1.139796 : qcoil == 12 ? 1.261279 : 1.19741}
.ic v(xbuf180.t) = {qcoil == 10 ? 0.2960766 : qcoil == 12 ? 0.3739976 : 0.2807752}
.ic v(xbuf180.x1n) = {qcoil == 10 ? 0.3951408 : qcoil == 12 ? 0.890446 : 0.02736349}
.ic v(xbuf180.x1p) = {qcoil == 10 ? 0.7669613 : qcoil == 12 ? 0.3431607 : 1.152352}
.ic v(xbuf180.x2n) = {qcoil == 10 ? 0.09945346 : qcoil == 12 ? 0.9544365 : 1.194774}
.ic v(xbuf180.x2p) = {qcoil == 10 ? 0.9799205 : qcoil == 12 ? 0.1003899 : 0.1099991}
.ic v(xbuf180.x3) = {qcoil == 10 ? 0.08638351 : qcoil == 12 ? 1.272062 : 0.3773876}
.ic v(xbuf180.x4) = {qcoil == 10 ? 0.557608 : qcoil == 12 ? 0.02421516 : 1.246309}
.ic v(xbuf270.g1n) = {qcoil == 10 ? 0.6458298 : qcoil == 12 ? 0.7771405 : 0.8382665}
.ic v(xbuf270.g1p) = {qcoil == 10 ? 0.53706 : qcoil == 12 ? 0.5048677 : 0.3638118}
.ic v(xbuf270.gn) = {qcoil == 10 ? 0.8505548 : qcoil == 12 ? 1.093649 : 0.9026148}
.ic v(xbuf270.gp) = {qcoil == 10 ? 1.270836 : qcoil == 12 ? 1.190531 : 1.710558}
.ic v(xbuf270.on) = {qcoil == 10 ? 0.7882721 : qcoil == 12 ? 0.9839221 : 1.017849}
.ic v(xbuf270.op) = {qcoil == 10 ? 0.7169937 : qcoil == 12 ? 0.5513755 : 0.4704327}
.ic v(xbuf270.opp) = {qcoil == 10 ? -0.01939131 : qcoil == 12 ? -0.03184597 : 0.02642908}
.ic v(xbuf270.opp_m) = {qcoil == 10 ? -0.01033173 : qcoil == 12 ? -0.01571853 : 0.01307029}
.ic v(xbuf270.own) = {qcoil == 10 ? 1.117911 : qcoil == 12 ? 1.228462 : 1.223753}
.ic v(xbuf270.own_m) = {qcoil == 10 ? 0.9688213 : qcoil == 12 ? 1.088788 : 1.031779}
.ic v(xbuf270.s_opp) = {qcoil == 10 ? 0.9004054 : qcoil == 12 ? 0.9287932 : 0.9984596}
.ic v(xbuf270.s_own) = {qcoil == 10 ? 0.2875231 : qcoil == 12 ? 0.3388815 : 0.368849}
.ic v(xbuf270.sel_n) = {qcoil == 10 ? 1.139567 : qcoil == 12 ? 1.257798 : 1.201563}
.ic v(xbuf270.t) = {qcoil == 10 ? 0.2518188 : qcoil == 12 ? 0.3131641 : 0.338483}
.ic v(xbuf270.x1n) = {qcoil == 10 ? 1.019882 : qcoil == 12 ? 0.02022097 : 0.4855267}
.ic v(xbuf270.x1p) = {qcoil == 10 ? 0.1043221 : qcoil == 12 ? 1.239927 : 0.7301677}
.ic v(xbuf270.x2n) = {qcoil == 10 ? -0.001345313 : qcoil == 12 ? 1.259763 : 0.005804211}
.ic v(xbuf270.x2p) = {qcoil == 10 ? 0.8847115 : qcoil == 12 ? 0.04780903 : 1.207444}
.ic v(xbuf270.x3) = {qcoil == 10 ? 0.9400935 : qcoil == 12 ? 1.053815 : 0.02916418}
.ic v(xbuf270.x4) = {qcoil == 10 ? 0.04214561 : qcoil == 12 ? 1.053225 : 1.036043}
.ic v(xbuf90.g1n) = {qcoil == 10 ? 0.5344342 : qcoil == 12 ? 0.5053625 : 0.3624892}
.ic v(xbuf90.g1p) = {qcoil == 10 ? 0.641283 : qcoil == 12 ? 0.7781363 : 0.8367524}
.ic v(xbuf90.gn) = {qcoil == 10 ? 1.270572 : qcoil == 12 ? 1.190624 : 1.710463}
.ic v(xbuf90.gp) = {qcoil == 10 ? 0.8502901 : qcoil == 12 ? 1.093703 : 0.9025068}
.ic v(xbuf90.on) = {qcoil == 10 ? 0.7141088 : qcoil == 12 ? 0.5513364 : 0.4693723}
.ic v(xbuf90.op) = {qcoil == 10 ? 0.781827 : qcoil == 12 ? 0.9852857 : 1.017112}
.ic v(xbuf90.opp) = {qcoil == 10 ? -0.0190421 : qcoil == 12 ? -0.03151617 : 0.0261171}
.ic v(xbuf90.opp_m) = {qcoil == 10 ? -0.01013223 : qcoil == 12 ? -0.01554227 : 0.01292759}
.ic v(xbuf90.own) = {qcoil == 10 ? 1.118139 : qcoil == 12 ? 1.228822 : 1.223206}
.ic v(xbuf90.own_m) = {qcoil == 10 ? 0.9688206 : qcoil == 12 ? 1.088788 : 1.031778}
.ic v(xbuf90.s_opp) = {qcoil == 10 ? 0.9013761 : qcoil == 12 ? 0.9288025 : 0.9987343}
.ic v(xbuf90.s_own) = {qcoil == 10 ? 0.2878957 : qcoil == 12 ? 0.3391827 : 0.3682692}
.ic v(xbuf90.sel_n) = {qcoil == 10 ? 1.139493 : qcoil == 12 ? 1.257765 : 1.201548}
.ic v(xbuf90.t) = {qcoil == 10 ? 0.2522939 : qcoil == 12 ? 0.313502 : 0.3379673}
.ic v(xbuf90.x1n) = {qcoil == 10 ? 0.1095584 : qcoil == 12 ? 1.246 : 0.7124183}
.ic v(xbuf90.x1p) = {qcoil == 10 ? 1.018838 : qcoil == 12 ? 0.02783791 : 0.4709157}
.ic v(xbuf90.x2n) = {qcoil == 10 ? 1.130644 : qcoil == 12 ? 0.0006255531 : 1.233182}
.ic v(xbuf90.x2p) = {qcoil == 10 ? 0.1726148 : qcoil == 12 ? 1.198471 : 0.007198538}
.ic v(xbuf90.x3) = {qcoil == 10 ? 0.2402356 : qcoil == 12 ? 0.1523279 : 1.13146}
.ic v(xbuf90.x4) = {qcoil == 10 ? 1.086319 : qcoil == 12 ? 0.3526995 : 0.1797955}
.ic v(xcoils.ctr) = {qcoil == 10 ? 0.3664115 : qcoil == 12 ? 0.389964 : 0.3724765}
.ic v(xcore.xbi0_a) = {qcoil == 10 ? 0.04597873 : qcoil == 12 ? 0.07988752 : -0.06707278}
.ic v(xcore.xbi0_b) = {qcoil == 10 ? 0.03621527 : qcoil == 12 ? 0.07907078 : -0.08416535}
.ic v(xcore.xbi10_a) = {qcoil == 10 ? 0.04749012 : qcoil == 12 ? 0.07805212 : -0.06739384}
.ic v(xcore.xbi10_b) = {qcoil == 10 ? 0.03775114 : qcoil == 12 ? 0.0772411 : -0.08443607}
.ic v(xcore.xbi11_a) = {qcoil == 10 ? 0.04749012 : qcoil == 12 ? 0.07805214 : -0.06739384}
.ic v(xcore.xbi11_b) = {qcoil == 10 ? 0.03775113 : qcoil == 12 ? 0.07724112 : -0.08443606}
.ic v(xcore.xbi12_a) = {qcoil == 10 ? 0.04748965 : qcoil == 12 ? 0.07805319 : -0.06739376}
.ic v(xcore.xbi12_b) = {qcoil == 10 ? 0.03775066 : qcoil == 12 ? 0.07724217 : -0.08443601}
.ic v(xcore.xbi13_a) = {qcoil == 10 ? 0.04746012 : qcoil == 12 ? 0.07811096 : -0.06739274}
.ic v(xcore.xbi13_b) = {qcoil == 10 ? 0.03772076 : qcoil == 12 ? 0.07729994 : -0.08443634}
.ic v(xcore.xbi14_a) = {qcoil == 10 ? 0.04563849 : qcoil == 12 ? 0.08126713 : -0.06748515}
.ic v(xcore.xbi14_b) = {qcoil == 10 ? 0.03578801 : qcoil == 12 ? 0.080432 : -0.08479681}
.ic v(xcore.xbi15_a) = {qcoil == 10 ? -0.1868377 : qcoil == 12 ? 0.406325 : -0.09584342}
.ic v(xcore.xbi15_b) = {qcoil == 10 ? 0.2687427 : qcoil == 12 ? -0.2004402 : -0.08163326}
.ic v(xcore.xbi16_a) = {qcoil == 10 ? -0.1917105 : qcoil == 12 ? 0.4163234 : -0.09579151}
.ic v(xcore.xbi16_b) = {qcoil == 10 ? 0.2691438 : qcoil == 12 ? -0.2027376 : -0.0824042}
.ic v(xcore.xbi17_a) = {qcoil == 10 ? -0.1918252 : qcoil == 12 ? 0.4166242 : -0.09577892}
.ic v(xcore.xbi17_b) = {qcoil == 10 ? 0.269112 : qcoil == 12 ? -0.2027531 : -0.08243005}
.ic v(xcore.xbi18_a) = {qcoil == 10 ? -0.1918281 : qcoil == 12 ? 0.4166331 : -0.09577845}
.ic v(xcore.xbi18_b) = {qcoil == 10 ? 0.2691108 : qcoil == 12 ? -0.2027531 : -0.08243077}
.ic v(xcore.xbi19_a) = {qcoil == 10 ? -0.1918282 : qcoil == 12 ? 0.4166334 : -0.09577843}
.ic v(xcore.xbi19_b) = {qcoil == 10 ? 0.2691108 : qcoil == 12 ? -0.2027531 : -0.08243079}
.ic v(xcore.xbi1_a) = {qcoil == 10 ? 0.04746591 : qcoil == 12 ? 0.07808672 : -0.06738619}
.ic v(xcore.xbi1_b) = {qcoil == 10 ? 0.03772656 : qcoil == 12 ? 0.07727563 : -0.0844294}
.ic v(xcore.xbi20_a) = {qcoil == 10 ? -0.1918282 : qcoil == 12 ? 0.4166334 : -0.09577843}
.ic v(xcore.xbi20_b) = {qcoil == 10 ? 0.2691108 : qcoil == 12 ? -0.2027531 : -0.08243079}
.ic v(xcore.xbi21_a) = {qcoil == 10 ? -0.1918282 : qcoil == 12 ? 0.4166334 : -0.09577843}
.ic v(xcore.xbi21_b) = {qcoil == 10 ? 0.2691108 : qcoil == 12 ? -0.2027531 : -0.08243079}
.ic v(xcore.xbi22_a) = {qcoil == 10 ? -0.1918282 : qcoil == 12 ? 0.4166334 : -0.09577843}
.ic v(xcore.xbi22_b) = {qcoil == 10 ? 0.2691108 : qcoil == 12 ? -0.2027531 : -0.08243079}
.ic v(xcore.xbi23_a) = {qcoil == 10 ? -0.1918282 : qcoil == 12 ? 0.4166334 : -0.09577843}
.ic v(xcore.xbi23_b) = {qcoil == 10 ? 0.2691108 : qcoil == 12 ? -0.2027531 : -0.08243079}
.ic v(xcore.xbi24_a) = {qcoil == 10 ? -0.1918282 : qcoil == 12 ? 0.4166334 : -0.09577843}
.ic v(xcore.xbi24_b) = {qcoil == 10 ? 0.2691108 : qcoil == 12 ? -0.2027531 : -0.08243079}
.ic v(xcore.xbi25_a) = {qcoil == 10 ? -0.1918282 : qcoil == 12 ? 0.4166334 : -0.09577843}
.ic v(xcore.xbi25_b) = {qcoil == 10 ? 0.2691108 : qcoil == 12 ? -0.2027531 : -0.08243079}
.ic v(xcore.xbi26_a) = {qcoil == 10 ? -0.1918282 : qcoil == 12 ? 0.4166334 : -0.09577843}
.ic v(xcore.xbi26_b) = {qcoil == 10 ? 0.2691108 : qcoil == 12 ? -0.2027531 : -0.08243079}
.ic v(xcore.xbi27_a) = {qcoil == 10 ? -0.1918281 : qcoil == 12 ? 0.4166332 : -0.09577844}
.ic v(xcore.xbi27_b) = {qcoil == 10 ? 0.2691108 : qcoil == 12 ? -0.2027531 : -0.08243077}
.ic v(xcore.xbi28_a) = {qcoil == 10 ? -0.1918256 : qcoil == 12 ? 0.4166251 : -0.09577863}
.ic v(xcore.xbi28_b) = {qcoil == 10 ? 0.2691118 : qcoil == 12 ? -0.202753 : -0.08243013}
.ic v(xcore.xbi29_a) = {qcoil == 10 ? -0.1917264 : qcoil == 12 ? 0.416352 : -0.09578163}
.ic v(xcore.xbi29_b) = {qcoil == 10 ? 0.2691378 : qcoil == 12 ? -0.2027383 : -0.0824064}
.ic v(xcore.xbi2_a) = {qcoil == 10 ? 0.04748974 : qcoil == 12 ? 0.07805277 : -0.06739367}
.ic v(xcore.xbi2_b) = {qcoil == 10 ? 0.03775075 : qcoil == 12 ? 0.07724175 : -0.08443591}
.ic v(xcore.xbi30_a) = {qcoil == 10 ? -0.1875303 : qcoil == 12 ? 0.4072159 : -0.09556629}
.ic v(xcore.xbi30_b) = {qcoil == 10 ? 0.268828 : qcoil == 12 ? -0.2008387 : -0.08161785}
.ic v(xcore.xbi3_a) = {qcoil == 10 ? 0.04749012 : qcoil == 12 ? 0.07805213 : -0.06739384}
.ic v(xcore.xbi3_b) = {qcoil == 10 ? 0.03775113 : qcoil == 12 ? 0.07724111 : -0.08443606}
.ic v(xcore.xbi4_a) = {qcoil == 10 ? 0.04749012 : qcoil == 12 ? 0.07805212 : -0.06739384}
.ic v(xcore.xbi4_b) = {qcoil == 10 ? 0.03775114 : qcoil == 12 ? 0.0772411 : -0.08443607}
.ic v(xcore.xbi5_a) = {qcoil == 10 ? 0.04749012 : qcoil == 12 ? 0.07805212 : -0.06739384}
.ic v(xcore.xbi5_b) = {qcoil == 10 ? 0.03775114 : qcoil == 12 ? 0.0772411 : -0.08443607}
.ic v(xcore.xbi6_a) = {qcoil == 10 ? 0.04749012 : qcoil == 12 ? 0.07805212 : -0.06739384}
.ic v(xcore.xbi6_b) = {qcoil == 10 ? 0.03775114 : qcoil == 12 ? 0.0772411 : -0.08443607}
.ic v(xcore.xbi7_a) = {qcoil == 10 ? 0.04749012 : qcoil == 12 ? 0.07805212 : -0.06739384}
.ic v(xcore.xbi7_b) = {qcoil == 10 ? 0.03775114 : qcoil == 12 ? 0.0772411 : -0.08443607}
.ic v(xcore.xbi8_a) = {qcoil == 10 ? 0.04749012 : qcoil == 12 ? 0.07805212 : -0.06739384}
.ic v(xcore.xbi8_b) = {qcoil == 10 ? 0.03775114 : qcoil == 12 ? 0.0772411 : -0.08443607}
.ic v(xcore.xbi9_a) = {qcoil == 10 ? 0.04749012 : qcoil == 12 ? 0.07805212 : -0.06739384}
.ic v(xcore.xbi9_b) = {qcoil == 10 ? 0.03775114 : qcoil == 12 ? 0.0772411 : -0.08443607}
.ic v(xcore.xbq0_a) = {qcoil == 10 ? -0.06668319 : qcoil == 12 ? -0.0735406 : 0.07183731}
.ic v(xcore.xbq0_b) = {qcoil == 10 ? -0.04708941 : qcoil == 12 ? -0.08698911 : 0.07163499}
.ic v(xcore.xbq10_a) = {qcoil == 10 ? -0.06609096 : qcoil == 12 ? -0.07376258 : 0.07375502}
.ic v(xcore.xbq10_b) = {qcoil == 10 ? -0.04658262 : qcoil == 12 ? -0.08716299 : 0.07354789}
.ic v(xcore.xbq11_a) = {qcoil == 10 ? -0.06609097 : qcoil == 12 ? -0.07376257 : 0.07375501}
.ic v(xcore.xbq11_b) = {qcoil == 10 ? -0.04658263 : qcoil == 12 ? -0.08716299 : 0.07354788}
.ic v(xcore.xbq12_a) = {qcoil == 10 ? -0.06609135 : qcoil == 12 ? -0.07376254 : 0.07375452}
.ic v(xcore.xbq12_b) = {qcoil == 10 ? -0.046583 : qcoil == 12 ? -0.08716298 : 0.07354739}
.ic v(xcore.xbq13_a) = {qcoil == 10 ? -0.06611477 : qcoil == 12 ? -0.0737646 : 0.07372196}
.ic v(xcore.xbq13_b) = {qcoil == 10 ? -0.04660593 : qcoil == 12 ? -0.08716604 : 0.07351459}
.ic v(xcore.xbq14_a) = {qcoil == 10 ? -0.06759324 : qcoil == 12 ? -0.0740922 : 0.07159371}
.ic v(xcore.xbq14_b) = {qcoil == 10 ? -0.04780109 : qcoil == 12 ? -0.08771207 : 0.07138428}
.ic v(xcore.xbq15_a) = {qcoil == 10 ? -0.2135411 : qcoil == 12 ? -0.1339171 : -0.2033822}
.ic v(xcore.xbq15_b) = {qcoil == 10 ? 0.0747778 : qcoil == 12 ? -0.05827642 : 0.3586555}
.ic v(xcore.xbq16_a) = {qcoil == 10 ? -0.2164119 : qcoil == 12 ? -0.1346579 : -0.2097219}
.ic v(xcore.xbq16_b) = {qcoil == 10 ? 0.07445941 : qcoil == 12 ? -0.05894156 : 0.3596548}
.ic v(xcore.xbq17_a) = {qcoil == 10 ? -0.2164814 : qcoil == 12 ? -0.1346654 : -0.2098815}
.ic v(xcore.xbq17_b) = {qcoil == 10 ? 0.07442501 : qcoil == 12 ? -0.05897121 : 0.3596268}
.ic v(xcore.xbq18_a) = {qcoil == 10 ? -0.2164833 : qcoil == 12 ? -0.1346655 : -0.2098857}
.ic v(xcore.xbq18_b) = {qcoil == 10 ? 0.07442393 : qcoil == 12 ? -0.05897212 : 0.3596256}
.ic v(xcore.xbq19_a) = {qcoil == 10 ? -0.2164833 : qcoil == 12 ? -0.1346655 : -0.2098858}
.ic v(xcore.xbq19_b) = {qcoil == 10 ? 0.0744239 : qcoil == 12 ? -0.05897214 : 0.3596256}
.ic v(xcore.xbq1_a) = {qcoil == 10 ? -0.06610154 : qcoil == 12 ? -0.07375516 : 0.07372519}
.ic v(xcore.xbq1_b) = {qcoil == 10 ? -0.04659208 : qcoil == 12 ? -0.08715643 : 0.07351796}
.ic v(xcore.xbq20_a) = {qcoil == 10 ? -0.2164833 : qcoil == 12 ? -0.1346655 : -0.2098858}
.ic v(xcore.xbq20_b) = {qcoil == 10 ? 0.07442389 : qcoil == 12 ? -0.05897214 : 0.3596256}
.ic v(xcore.xbq21_a) = {qcoil == 10 ? -0.2164833 : qcoil == 12 ? -0.1346655 : -0.2098858}
.ic v(xcore.xbq21_b) = {qcoil == 10 ? 0.07442389 : qcoil == 12 ? -0.05897214 : 0.3596256}
.ic v(xcore.xbq22_a) = {qcoil == 10 ? -0.2164833 : qcoil == 12 ? -0.1346655 : -0.2098858}
.ic v(xcore.xbq22_b) = {qcoil == 10 ? 0.07442389 : qcoil == 12 ? -0.05897214 : 0.3596256}
.ic v(xcore.xbq23_a) = {qcoil == 10 ? -0.2164833 : qcoil == 12 ? -0.1346655 : -0.2098858}
.ic v(xcore.xbq23_b) = {qcoil == 10 ? 0.07442389 : qcoil == 12 ? -0.05897214 : 0.3596256}
.ic v(xcore.xbq24_a) = {qcoil == 10 ? -0.2164833 : qcoil == 12 ? -0.1346655 : -0.2098858}
.ic v(xcore.xbq24_b) = {qcoil == 10 ? 0.07442389 : qcoil == 12 ? -0.05897214 : 0.3596256}
.ic v(xcore.xbq25_a) = {qcoil == 10 ? -0.2164833 : qcoil == 12 ? -0.1346655 : -0.2098858}
.ic v(xcore.xbq25_b) = {qcoil == 10 ? 0.07442389 : qcoil == 12 ? -0.05897214 : 0.3596256}
.ic v(xcore.xbq26_a) = {qcoil == 10 ? -0.2164833 : qcoil == 12 ? -0.1346655 : -0.2098858}
.ic v(xcore.xbq26_b) = {qcoil == 10 ? 0.0744239 : qcoil == 12 ? -0.05897214 : 0.3596256}
.ic v(xcore.xbq27_a) = {qcoil == 10 ? -0.2164833 : qcoil == 12 ? -0.1346655 : -0.2098857}
.ic v(xcore.xbq27_b) = {qcoil == 10 ? 0.07442392 : qcoil == 12 ? -0.05897212 : 0.3596256}
.ic v(xcore.xbq28_a) = {qcoil == 10 ? -0.2164815 : qcoil == 12 ? -0.1346652 : -0.2098821}
.ic v(xcore.xbq28_b) = {qcoil == 10 ? 0.07442485 : qcoil == 12 ? -0.0589713 : 0.3596266}
.ic v(xcore.xbq29_a) = {qcoil == 10 ? -0.2164148 : qcoil == 12 ? -0.1346489 : -0.2097461}
.ic v(xcore.xbq29_b) = {qcoil == 10 ? 0.07445484 : qcoil == 12 ? -0.05894382 : 0.359649}
.ic v(xcore.xbq2_a) = {qcoil == 10 ? -0.06609115 : qcoil == 12 ? -0.07376239 : 0.07375456}
.ic v(xcore.xbq2_b) = {qcoil == 10 ? -0.04658279 : qcoil == 12 ? -0.08716282 : 0.07354743}
.ic v(xcore.xbq30_a) = {qcoil == 10 ? -0.2136827 : qcoil == 12 ? -0.133693 : -0.2043362}
.ic v(xcore.xbq30_b) = {qcoil == 10 ? 0.07484403 : qcoil == 12 ? -0.0582274 : 0.3588087}
.ic v(xcore.xbq3_a) = {qcoil == 10 ? -0.06609097 : qcoil == 12 ? -0.07376257 : 0.07375501}
.ic v(xcore.xbq3_b) = {qcoil == 10 ? -0.04658263 : qcoil == 12 ? -0.08716299 : 0.07354788}
.ic v(xcore.xbq4_a) = {qcoil == 10 ? -0.06609096 : qcoil == 12 ? -0.07376258 : 0.07375502}
.ic v(xcore.xbq4_b) = {qcoil == 10 ? -0.04658262 : qcoil == 12 ? -0.08716299 : 0.07354789}
.ic v(xcore.xbq5_a) = {qcoil == 10 ? -0.06609096 : qcoil == 12 ? -0.07376258 : 0.07375502}
.ic v(xcore.xbq5_b) = {qcoil == 10 ? -0.04658262 : qcoil == 12 ? -0.08716299 : 0.07354789}
.ic v(xcore.xbq6_a) = {qcoil == 10 ? -0.06609096 : qcoil == 12 ? -0.07376258 : 0.07375502}
.ic v(xcore.xbq6_b) = {qcoil == 10 ? -0.04658262 : qcoil == 12 ? -0.08716299 : 0.07354789}
.ic v(xcore.xbq7_a) = {qcoil == 10 ? -0.06609096 : qcoil == 12 ? -0.07376258 : 0.07375502}
.ic v(xcore.xbq7_b) = {qcoil == 10 ? -0.04658262 : qcoil == 12 ? -0.08716299 : 0.07354789}
.ic v(xcore.xbq8_a) = {qcoil == 10 ? -0.06609096 : qcoil == 12 ? -0.07376258 : 0.07375502}
.ic v(xcore.xbq8_b) = {qcoil == 10 ? -0.04658262 : qcoil == 12 ? -0.08716299 : 0.07354789}
.ic v(xcore.xbq9_a) = {qcoil == 10 ? -0.06609096 : qcoil == 12 ? -0.07376258 : 0.07375502}
.ic v(xcore.xbq9_b) = {qcoil == 10 ? -0.04658262 : qcoil == 12 ? -0.08716299 : 0.07354789}
.ic v(xcore.xfi0_a) = {qcoil == 10 ? 0.039103 : qcoil == 12 ? 0.07527086 : -0.05825584}
.ic v(xcore.xfi0_b) = {qcoil == 10 ? 0.02879208 : qcoil == 12 ? 0.0743061 : -0.07672339}
.ic v(xcore.xfi10_a) = {qcoil == 10 ? -0.1509714 : qcoil == 12 ? 0.3303245 : -0.07665301}
.ic v(xcore.xfi10_b) = {qcoil == 10 ? 0.2365978 : qcoil == 12 ? -0.1716883 : -0.07587565}
.ic v(xcore.xfi11_a) = {qcoil == 10 ? -0.150972 : qcoil == 12 ? 0.3303246 : -0.07665256}
.ic v(xcore.xfi11_b) = {qcoil == 10 ? 0.2365977 : qcoil == 12 ? -0.1716882 : -0.0758756}
.ic v(xcore.xfi12_a) = {qcoil == 10 ? -0.1509609 : qcoil == 12 ? 0.3302819 : -0.07664528}
.ic v(xcore.xfi12_b) = {qcoil == 10 ? 0.2365985 : qcoil == 12 ? -0.1716916 : -0.07587446}
.ic v(xcore.xfi13_a) = {qcoil == 10 ? -0.1507376 : qcoil == 12 ? 0.3295383 : -0.0764981}
.ic v(xcore.xfi13_b) = {qcoil == 10 ? 0.2365786 : qcoil == 12 ? -0.1717119 : -0.07583744}
.ic v(xcore.xfi14_a) = {qcoil == 10 ? -0.1461144 : qcoil == 12 ? 0.3165869 : -0.07355365}
.ic v(xcore.xfi14_b) = {qcoil == 10 ? 0.2335761 : qcoil == 12 ? -0.1697338 : -0.07433346}
.ic v(xcore.xfi1_a) = {qcoil == 10 ? 0.04306043 : qcoil == 12 ? 0.06811306 : -0.05781145}
.ic v(xcore.xfi1_b) = {qcoil == 10 ? 0.03300614 : qcoil == 12 ? 0.0672195 : -0.07560589}
.ic v(xcore.xfi2_a) = {qcoil == 10 ? 0.04318976 : qcoil == 12 ? 0.0678527 : -0.05780596}
.ic v(xcore.xfi2_b) = {qcoil == 10 ? 0.03313745 : qcoil == 12 ? 0.06695907 : -0.07559276}
.ic v(xcore.xfi3_a) = {qcoil == 10 ? 0.04319382 : qcoil == 12 ? 0.06784349 : -0.0578062}
.ic v(xcore.xfi3_b) = {qcoil == 10 ? 0.03314158 : qcoil == 12 ? 0.06694985 : -0.07559273}
.ic v(xcore.xfi4_a) = {qcoil == 10 ? 0.04319076 : qcoil == 12 ? 0.06784974 : -0.05780567}
.ic v(xcore.xfi4_b) = {qcoil == 10 ? 0.03313845 : qcoil == 12 ? 0.06695612 : -0.07559242}
.ic v(xcore.xfi5_a) = {qcoil == 10 ? 0.04309152 : qcoil == 12 ? 0.06803129 : -0.05779954}
.ic v(xcore.xfi5_b) = {qcoil == 10 ? 0.0330372 : qcoil == 12 ? 0.06713793 : -0.07559241}
.ic v(xcore.xfi6_a) = {qcoil == 10 ? 0.04005997 : qcoil == 12 ? 0.07301793 : -0.05781791}
.ic v(xcore.xfi6_b) = {qcoil == 10 ? 0.02977649 : qcoil == 12 ? 0.07208353 : -0.07615474}
.ic v(xcore.xfi7_a) = {qcoil == 10 ? -0.1417605 : qcoil == 12 ? 0.3157272 : -0.0760668}
.ic v(xcore.xfi7_b) = {qcoil == 10 ? 0.2346119 : qcoil == 12 ? -0.1690258 : -0.07564426}
.ic v(xcore.xfi8_a) = {qcoil == 10 ? -0.1505174 : qcoil == 12 ? 0.3294857 : -0.07664379}
.ic v(xcore.xfi8_b) = {qcoil == 10 ? 0.2366216 : qcoil == 12 ? -0.1717184 : -0.07586739}
.ic v(xcore.xfi9_a) = {qcoil == 10 ? -0.1509498 : qcoil == 12 ? 0.3302788 : -0.07665355}
.ic v(xcore.xfi9_b) = {qcoil == 10 ? 0.2366006 : qcoil == 12 ? -0.1716927 : -0.0758755}
.ic v(xcore.xfq0_a) = {qcoil == 10 ? -0.06170887 : qcoil == 12 ? -0.06464438 : 0.06131822}
.ic v(xcore.xfq0_b) = {qcoil == 10 ? -0.04013959 : qcoil == 12 ? -0.07925835 : 0.06122825}
.ic v(xcore.xfq10_a) = {qcoil == 10 ? -0.1789349 : qcoil == 12 ? -0.10643 : -0.1643308}
.ic v(xcore.xfq10_b) = {qcoil == 10 ? 0.07190815 : qcoil == 12 ? -0.05651533 : 0.3158665}
.ic v(xcore.xfq11_a) = {qcoil == 10 ? -0.1789349 : qcoil == 12 ? -0.1064295 : -0.1643317}
.ic v(xcore.xfq11_b) = {qcoil == 10 ? 0.07190811 : qcoil == 12 ? -0.05651527 : 0.3158663}
.ic v(xcore.xfq12_a) = {qcoil == 10 ? -0.1789181 : qcoil == 12 ? -0.1064177 : -0.1643176}
.ic v(xcore.xfq12_b) = {qcoil == 10 ? 0.07190994 : qcoil == 12 ? -0.05651371 : 0.3158667}
.ic v(xcore.xfq13_a) = {qcoil == 10 ? -0.1785938 : qcoil == 12 ? -0.1061938 : -0.1640485}
.ic v(xcore.xfq13_b) = {qcoil == 10 ? 0.07193019 : qcoil == 12 ? -0.0564719 : 0.315818}
.ic v(xcore.xfq14_a) = {qcoil == 10 ? -0.1722826 : qcoil == 12 ? -0.1019751 : -0.1588094}
.ic v(xcore.xfq14_b) = {qcoil == 10 ? 0.07132788 : qcoil == 12 ? -0.05509902 : 0.3112814}
.ic v(xcore.xfq1_a) = {qcoil == 10 ? -0.05814514 : qcoil == 12 ? -0.06349639 : 0.06611103}
.ic v(xcore.xfq1_b) = {qcoil == 10 ? -0.03728389 : qcoil == 12 ? -0.07756625 : 0.06602024}
.ic v(xcore.xfq2_a) = {qcoil == 10 ? -0.05802767 : qcoil == 12 ? -0.06346645 : 0.06627041}
.ic v(xcore.xfq2_b) = {qcoil == 10 ? -0.03716873 : qcoil == 12 ? -0.07753057 : 0.06618075}
.ic v(xcore.xfq3_a) = {qcoil == 10 ? -0.05802378 : qcoil == 12 ? -0.06346584 : 0.06627555}
.ic v(xcore.xfq3_b) = {qcoil == 10 ? -0.03716489 : qcoil == 12 ? -0.07752975 : 0.06618594}
.ic v(xcore.xfq4_a) = {qcoil == 10 ? -0.05802644 : qcoil == 12 ? -0.06346581 : 0.06627153}
.ic v(xcore.xfq4_b) = {qcoil == 10 ? -0.03716747 : qcoil == 12 ? -0.07752988 : 0.06618189}
.ic v(xcore.xfq5_a) = {qcoil == 10 ? -0.05810806 : qcoil == 12 ? -0.06347499 : 0.06614532}
.ic v(xcore.xfq5_b) = {qcoil == 10 ? -0.03724627 : qcoil == 12 ? -0.07754389 : 0.06605478}
.ic v(xcore.xfq6_a) = {qcoil == 10 ? -0.06057891 : qcoil == 12 ? -0.06395968 : 0.06236101}
.ic v(xcore.xfq6_b) = {qcoil == 10 ? -0.03912413 : qcoil == 12 ? -0.07847453 : 0.06226723}
.ic v(xcore.xfq7_a) = {qcoil == 10 ? -0.1728682 : qcoil == 12 ? -0.1045653 : -0.152548}
.ic v(xcore.xfq7_b) = {qcoil == 10 ? 0.07094561 : qcoil == 12 ? -0.05653662 : 0.3130183}
.ic v(xcore.xfq8_a) = {qcoil == 10 ? -0.1786158 : qcoil == 12 ? -0.1063539 : -0.1637083}
.ic v(xcore.xfq8_b) = {qcoil == 10 ? 0.0719344 : qcoil == 12 ? -0.05650766 : 0.3158812}
.ic v(xcore.xfq9_a) = {qcoil == 10 ? -0.1789188 : qcoil == 12 ? -0.1064274 : -0.1642993}
.ic v(xcore.xfq9_b) = {qcoil == 10 ? 0.07191053 : qcoil == 12 ? -0.05651506 : 0.3158696}
.ic v(xdiv2.ca) = {qcoil == 10 ? 0.2939467 : qcoil == 12 ? 1.262681 : 0.7846426}
.ic v(xdiv2.ctail) = {qcoil == 10 ? 0.2458233 : qcoil == 12 ? 0.4734683 : 0.3100761}
.ic v(xdiv2.holdm) = {qcoil == 10 ? 0.2815043 : qcoil == 12 ? 0.4314143 : 0.6570614}
.ic v(xdiv2.holds) = {qcoil == 10 ? 0.5554413 : qcoil == 12 ? 0.7208413 : 0.3282773}
.ic v(xdiv2.ma) = {qcoil == 10 ? 0.5729694 : qcoil == 12 ? 0.5755754 : 0.5298133}
.ic v(xdiv2.mn) = {qcoil == 10 ? 0.954486 : qcoil == 12 ? 0.7945381 : 1.113332}
.ic v(xdiv2.mp) = {qcoil == 10 ? 0.7434411 : qcoil == 12 ? 1.087679 : 0.8671094}
.ic v(xdiv2.sn) = {qcoil == 10 ? 0.885341 : qcoil == 12 ? 1.273833 : 1.022031}
.ic v(xdiv2.sp) = {qcoil == 10 ? 0.9520102 : qcoil == 12 ? 0.8537832 : 0.7758693}
.ic v(xdiv2.tailm) = {qcoil == 10 ? 0.1717575 : qcoil == 12 ? 0.2595036 : 0.197358}
.ic v(xdiv2.tails) = {qcoil == 10 ? 0.17414 : qcoil == 12 ? 0.2588815 : 0.1956743}
.ic v(xdiv2.trackm) = {qcoil == 10 ? 0.5540974 : qcoil == 12 ? 0.7254919 : 0.3371854}
.ic v(xdiv2.tracks) = {qcoil == 10 ? 0.2878731 : qcoil == 12 ? 0.4412152 : 0.6611034}
.ic v(xdiv2.za) = {qcoil == 10 ? 0.9688695 : qcoil == 12 ? 0.0002279976 : 1.110052}
.ic v(xorder.hold) = {qcoil == 10 ? 0.8691925 : qcoil == 12 ? 1.334147 : -0.03391164}
.ic v(xorder.hold_a) = {qcoil == 10 ? 0.9434776 : qcoil == 12 ? 0.6831566 : 0.5612748}
.ic v(xorder.lat_q) = {qcoil == 10 ? -0.02971363 : qcoil == 12 ? 0.01268099 : 0.004525861}
.ic v(xorder.lat_qb) = {qcoil == 10 ? 1.076962 : qcoil == 12 ? 1.24089 : 1.257041}
.ic v(xorder.lat_qb_x) = {qcoil == 10 ? -0.0004789206 : qcoil == 12 ? 0.000727799 : 0.0001043961}
.ic v(xorder.lat_qbm) = {qcoil == 10 ? 0.4224349 : qcoil == 12 ? 0.496391 : 0.6740664}
.ic v(xorder.lat_qm) = {qcoil == 10 ? -0.01646998 : qcoil == 12 ? 0.00788145 : 0.002430792}
.ic v(xorder.out_a) = {qcoil == 10 ? 1.139583 : qcoil == 12 ? 1.261109 : 1.199523}
.ic v(xorder.sa_n) = {qcoil == 10 ? 0.9900911 : qcoil == 12 ? 1.121586 : 1.315123}
.ic v(xorder.sa_p) = {qcoil == 10 ? 0.3975217 : qcoil == 12 ? 0.1226796 : 0.9029858}
.ic v(xorder.sa_tail) = {qcoil == 10 ? 0.04057669 : qcoil == 12 ? 0.009015839 : 0.6401307}
.ic v(xorder.sa_xn) = {qcoil == 10 ? 0.3656244 : qcoil == 12 ? 0.7886235 : 0.8693479}
.ic v(xorder.sa_xp) = {qcoil == 10 ? 0.1209067 : qcoil == 12 ? 0.05008672 : 0.9771828}
.ic v(xorder.smp_d) = {qcoil == 10 ? -0.04117913 : qcoil == 12 ? -0.08323717 : 1.347103}
.ic v(xorder.smp_d_a) = {qcoil == 10 ? 0.1691731 : qcoil == 12 ? 0.0411292 : 1.174598}
.ic v(xorder.smp_d_m) = {qcoil == 10 ? 0.9836278 : qcoil == 12 ? 1.1607 : 0.07160459}
.ic v(xorder.smp_d_q) = {qcoil == 10 ? 0.9486607 : qcoil == 12 ? 0.4683284 : 0.6939119}
.ic v(xorder.smp_db) = {qcoil == 10 ? 1.206399 : qcoil == 12 ? 1.170449 : -0.05218474}
.ic v(xorder.smp_db_a) = {qcoil == 10 ? 1.101107 : qcoil == 12 ? 1.228743 : 0.02619599}
.ic v(xorder.smp_db_m) = {qcoil == 10 ? 0.05391023 : qcoil == 12 ? 0.05238685 : 1.058458}
.ic v(xorder.smp_db_q) = {qcoil == 10 ? 0.7422561 : qcoil == 12 ? 1.014831 : 0.8321204}
.ic v(xorder.track) = {qcoil == 10 ? 0.01980502 : qcoil == 12 ? -0.05045019 : 1.212711}
.ic v(xorder.track_a) = {qcoil == 10 ? 0.324058 : qcoil == 12 ? 0.8250202 : 0.8558824}
.ic v(xorder.track_x) = {qcoil == 10 ? 1.158139 : qcoil == 12 ? 1.252683 : -0.008349414}

* coil currents, each from a source across its inductor until 1 fs
istate_lpia xcoils.pia1 ip pwl(0 {qcoil == 10 ? -0.01388149 : qcoil == 12 ? -0.002595454 : -0.02666938} 1f {qcoil == 10 ? -0.01388149 : qcoil == 12 ? -0.002595454 : -0.02666938} 2f 0)
istate_lpib xcoils.pib1 xcoils.cti pwl(0 {qcoil == 10 ? -0.01003707 : qcoil == 12 ? 0.002810313 : -0.02149831} 1f {qcoil == 10 ? -0.01003707 : qcoil == 12 ? 0.002810313 : -0.02149831} 2f 0)
istate_lpqa xcoils.pqa1 qp pwl(0 {qcoil == 10 ? 0.01361481 : qcoil == 12 ? -0.02806842 : -0.004740383} 1f {qcoil == 10 ? 0.01361481 : qcoil == 12 ? -0.02806842 : -0.004740383} 2f 0)
istate_lpqb xcoils.pqb1 xcoils.ctq pwl(0 {qcoil == 10 ? 0.02133847 : qcoil == 12 ? -0.02358711 : 0.0004884463} 1f {qcoil == 10 ? 0.02133847 : qcoil == 12 ? -0.02358711 : 0.0004884463} 2f 0)
istate_lsia xcoils.sia1 gin pwl(0 {qcoil == 10 ? -0.0007463687 : qcoil == 12 ? -0.001738139 : -0.004649925} 1f {qcoil == 10 ? -0.0007463687 : qcoil == 12 ? -0.001738139 : -0.004649925} 2f 0)
istate_lsib xcoils.sib1 vg pwl(0 {qcoil == 10 ? -0.004216359 : qcoil == 12 ? 0.0001773642 : -0.006150466} 1f {qcoil == 10 ? -0.004216359 : qcoil == 12 ? 0.0001773642 : -0.006150466} 2f 0)
istate_lsqa xcoils.sqa1 gqn pwl(0 {qcoil == 10 ? 0.003130002 : qcoil == 12 ? -0.004729569 : -0.0005019786} 1f {qcoil == 10 ? 0.003130002 : qcoil == 12 ? -0.004729569 : -0.0005019786} 2f 0)
istate_lsqb xcoils.sqb1 vg pwl(0 {qcoil == 10 ? 0.006301902 : qcoil == 12 ? -0.006739223 : 0.0001254238} 1f {qcoil == 10 ? 0.006301902 : qcoil == 12 ? -0.006739223 : 0.0001254238} 2f 0)
istate_ltp xcoils.tp1 vosc pwl(0 {qcoil == 10 ? 0.01159741 : qcoil == 12 ? 0.009867777 : 0.01041016} 1f {qcoil == 10 ? 0.01159741 : qcoil == 12 ? 0.009867777 : 0.01041016} 2f 0)
istate_lxpia xcoils.cti xcoils.pia2 pwl(0 {qcoil == 10 ? 0.001113772 : qcoil == 12 ? -0.01036532 : -0.005323917} 1f {qcoil == 10 ? 0.001113772 : qcoil == 12 ? -0.01036532 : -0.005323917} 2f 0)
istate_lxpib in xcoils.pib2 pwl(0 {qcoil == 10 ? 0.007283973 : qcoil == 12 ? -0.004764414 : -0.000756903} 1f {qcoil == 10 ? 0.007283973 : qcoil == 12 ? -0.004764414 : -0.000756903} 2f 0)
istate_lxpqa xcoils.ctq xcoils.pqa2 pwl(0 {qcoil == 10 ? 0.002776954 : qcoil == 12 ? -0.004577966 : 0.003958094} 1f {qcoil == 10 ? 0.002776954 : qcoil == 12 ? -0.004577966 : 0.003958094} 2f 0)
istate_lxpqb qn xcoils.pqb2 pwl(0 {qcoil == 10 ? 0.008146027 : qcoil == 12 ? -0.0002767422 : 0.009753374} 1f {qcoil == 10 ? 0.008146027 : qcoil == 12 ? -0.0002767422 : 0.009753374} 2f 0)
istate_lxsia vg xcoils.sia2 pwl(0 {qcoil == 10 ? 0.0007921284 : qcoil == 12 ? -0.002360934 : -0.0001703455} 1f {qcoil == 10 ? 0.0007921284 : qcoil == 12 ? -0.002360934 : -0.0001703455} 2f 0)
istate_lxsib gip xcoils.sib2 pwl(0 {qcoil == 10 ? 0.00106195 : qcoil == 12 ? -0.00146839 : -0.000871772} 1f {qcoil == 10 ? 0.00106195 : qcoil == 12 ? -0.00146839 : -0.000871772} 2f 0)
istate_lxsqa vg xcoils.sqa2 pwl(0 {qcoil == 10 ? 0.001334758 : qcoil == 12 ? -9.624074e-06 : 0.001237743} 1f {qcoil == 10 ? 0.001334758 : qcoil == 12 ? -9.624074e-06 : 0.001237743} 2f 0)
istate_lxsqb gqp xcoils.sqb2 pwl(0 {qcoil == 10 ? 0.001012643 : qcoil == 12 ? -0.0007810347 : 0.001997516} 1f {qcoil == 10 ? 0.001012643 : qcoil == 12 ? -0.0007810347 : 0.001997516} 2f 0)
istate_lxtp xcoils.ctr xcoils.tp2 pwl(0 {qcoil == 10 ? 0.01153961 : qcoil == 12 ? 0.009898181 : 0.01035939} 1f {qcoil == 10 ? 0.01153961 : qcoil == 12 ? 0.009898181 : 0.01035939} 2f 0)
