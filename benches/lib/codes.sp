* ============================================================================
* codes.sp      Band and fine control line drivers
* ============================================================================
* Thermometer lines from .param band (0 to 31) and .param fine (0 to 15). A
* line at vdd connects its cell, and bandK is high for K < 31 - band, so the
* frequency rises with either code. Each line is driven through 200 ohm, the
* output of the control logic.

* ----------------------------------------------------------------------------
* Band lines
* ----------------------------------------------------------------------------
vband0  band0_drive  vss {(0 < 31-band) ? vdd : 0}
rband0  band0_drive  band0  200
vband1  band1_drive  vss {(1 < 31-band) ? vdd : 0}
rband1  band1_drive  band1  200
vband2  band2_drive  vss {(2 < 31-band) ? vdd : 0}
rband2  band2_drive  band2  200
vband3  band3_drive  vss {(3 < 31-band) ? vdd : 0}
rband3  band3_drive  band3  200
vband4  band4_drive  vss {(4 < 31-band) ? vdd : 0}
rband4  band4_drive  band4  200
vband5  band5_drive  vss {(5 < 31-band) ? vdd : 0}
rband5  band5_drive  band5  200
vband6  band6_drive  vss {(6 < 31-band) ? vdd : 0}
rband6  band6_drive  band6  200
vband7  band7_drive  vss {(7 < 31-band) ? vdd : 0}
rband7  band7_drive  band7  200
vband8  band8_drive  vss {(8 < 31-band) ? vdd : 0}
rband8  band8_drive  band8  200
vband9  band9_drive  vss {(9 < 31-band) ? vdd : 0}
rband9  band9_drive  band9  200
vband10 band10_drive vss {(10 < 31-band) ? vdd : 0}
rband10 band10_drive band10 200
vband11 band11_drive vss {(11 < 31-band) ? vdd : 0}
rband11 band11_drive band11 200
vband12 band12_drive vss {(12 < 31-band) ? vdd : 0}
rband12 band12_drive band12 200
vband13 band13_drive vss {(13 < 31-band) ? vdd : 0}
rband13 band13_drive band13 200
vband14 band14_drive vss {(14 < 31-band) ? vdd : 0}
rband14 band14_drive band14 200
vband15 band15_drive vss {(15 < 31-band) ? vdd : 0}
rband15 band15_drive band15 200
vband16 band16_drive vss {(16 < 31-band) ? vdd : 0}
rband16 band16_drive band16 200
vband17 band17_drive vss {(17 < 31-band) ? vdd : 0}
rband17 band17_drive band17 200
vband18 band18_drive vss {(18 < 31-band) ? vdd : 0}
rband18 band18_drive band18 200
vband19 band19_drive vss {(19 < 31-band) ? vdd : 0}
rband19 band19_drive band19 200
vband20 band20_drive vss {(20 < 31-band) ? vdd : 0}
rband20 band20_drive band20 200
vband21 band21_drive vss {(21 < 31-band) ? vdd : 0}
rband21 band21_drive band21 200
vband22 band22_drive vss {(22 < 31-band) ? vdd : 0}
rband22 band22_drive band22 200
vband23 band23_drive vss {(23 < 31-band) ? vdd : 0}
rband23 band23_drive band23 200
vband24 band24_drive vss {(24 < 31-band) ? vdd : 0}
rband24 band24_drive band24 200
vband25 band25_drive vss {(25 < 31-band) ? vdd : 0}
rband25 band25_drive band25 200
vband26 band26_drive vss {(26 < 31-band) ? vdd : 0}
rband26 band26_drive band26 200
vband27 band27_drive vss {(27 < 31-band) ? vdd : 0}
rband27 band27_drive band27 200
vband28 band28_drive vss {(28 < 31-band) ? vdd : 0}
rband28 band28_drive band28 200
vband29 band29_drive vss {(29 < 31-band) ? vdd : 0}
rband29 band29_drive band29 200
vband30 band30_drive vss {(30 < 31-band) ? vdd : 0}
rband30 band30_drive band30 200

* ----------------------------------------------------------------------------
* Fine lines
* ----------------------------------------------------------------------------
vfine0  fine0_drive  vss {(0 < 15-fine) ? vdd : 0}
rfine0  fine0_drive  fine0  200
vfine1  fine1_drive  vss {(1 < 15-fine) ? vdd : 0}
rfine1  fine1_drive  fine1  200
vfine2  fine2_drive  vss {(2 < 15-fine) ? vdd : 0}
rfine2  fine2_drive  fine2  200
vfine3  fine3_drive  vss {(3 < 15-fine) ? vdd : 0}
rfine3  fine3_drive  fine3  200
vfine4  fine4_drive  vss {(4 < 15-fine) ? vdd : 0}
rfine4  fine4_drive  fine4  200
vfine5  fine5_drive  vss {(5 < 15-fine) ? vdd : 0}
rfine5  fine5_drive  fine5  200
vfine6  fine6_drive  vss {(6 < 15-fine) ? vdd : 0}
rfine6  fine6_drive  fine6  200
vfine7  fine7_drive  vss {(7 < 15-fine) ? vdd : 0}
rfine7  fine7_drive  fine7  200
vfine8  fine8_drive  vss {(8 < 15-fine) ? vdd : 0}
rfine8  fine8_drive  fine8  200
vfine9  fine9_drive  vss {(9 < 15-fine) ? vdd : 0}
rfine9  fine9_drive  fine9  200
vfine10 fine10_drive vss {(10 < 15-fine) ? vdd : 0}
rfine10 fine10_drive fine10 200
vfine11 fine11_drive vss {(11 < 15-fine) ? vdd : 0}
rfine11 fine11_drive fine11 200
vfine12 fine12_drive vss {(12 < 15-fine) ? vdd : 0}
rfine12 fine12_drive fine12 200
vfine13 fine13_drive vss {(13 < 15-fine) ? vdd : 0}
rfine13 fine13_drive fine13 200
vfine14 fine14_drive vss {(14 < 15-fine) ? vdd : 0}
rfine14 fine14_drive fine14 200
