* ============================================================================
* slice_clock.sp      Quadrature clocks shaped as the slices at slow
* ============================================================================
* One period of clk0 from the outbuf bench at slow and 125 C (schematic),
* sampled at 40 points, in fractions of tclk and vdd. Its edges take 44 ps
* from 20 to 80 %, it spans 0.06 to 0.99 of vdd and its duty cycle is 53.4 %.
* The other three clocks are the same period shifted by quarter periods, and
* clk0 and clk270 start high, as in a running oscillator.

* ----------------------------------------------------------------------------
* clk0
* ----------------------------------------------------------------------------
vclk0 src0 0 pwl(
+ {0.000*tclk} {0.9537*vdd}  {0.025*tclk} {0.9698*vdd}  {0.050*tclk} {0.9812*vdd}  {0.075*tclk} {0.9857*vdd}
+ {0.100*tclk} {0.9783*vdd}  {0.125*tclk} {0.9548*vdd}  {0.150*tclk} {0.9143*vdd}  {0.175*tclk} {0.8592*vdd}
+ {0.200*tclk} {0.7929*vdd}  {0.225*tclk} {0.7190*vdd}  {0.250*tclk} {0.6403*vdd}  {0.275*tclk} {0.5592*vdd}
+ {0.300*tclk} {0.4777*vdd}  {0.325*tclk} {0.3982*vdd}  {0.350*tclk} {0.3232*vdd}  {0.375*tclk} {0.2561*vdd}
+ {0.400*tclk} {0.1986*vdd}  {0.425*tclk} {0.1525*vdd}  {0.450*tclk} {0.1167*vdd}  {0.475*tclk} {0.0906*vdd}
+ {0.500*tclk} {0.0723*vdd}  {0.525*tclk} {0.0626*vdd}  {0.550*tclk} {0.0630*vdd}  {0.575*tclk} {0.0762*vdd}
+ {0.600*tclk} {0.1037*vdd}  {0.625*tclk} {0.1461*vdd}  {0.650*tclk} {0.2022*vdd}  {0.675*tclk} {0.2690*vdd}
+ {0.700*tclk} {0.3432*vdd}  {0.725*tclk} {0.4210*vdd}  {0.750*tclk} {0.5000*vdd}  {0.775*tclk} {0.5753*vdd}
+ {0.800*tclk} {0.6454*vdd}  {0.825*tclk} {0.7086*vdd}  {0.850*tclk} {0.7637*vdd}  {0.875*tclk} {0.8107*vdd}
+ {0.900*tclk} {0.8501*vdd}  {0.925*tclk} {0.8834*vdd}  {0.950*tclk} {0.9111*vdd}  {0.975*tclk} {0.9344*vdd}
+ {1.000*tclk} {0.9537*vdd}
+ ) r=0

* ----------------------------------------------------------------------------
* clk90
* ----------------------------------------------------------------------------
vclk90 src90 0 pwl(
+ {0.000*tclk} {0.5000*vdd}  {0.025*tclk} {0.5753*vdd}  {0.050*tclk} {0.6454*vdd}  {0.075*tclk} {0.7086*vdd}
+ {0.100*tclk} {0.7637*vdd}  {0.125*tclk} {0.8107*vdd}  {0.150*tclk} {0.8501*vdd}  {0.175*tclk} {0.8834*vdd}
+ {0.200*tclk} {0.9111*vdd}  {0.225*tclk} {0.9344*vdd}  {0.250*tclk} {0.9537*vdd}  {0.275*tclk} {0.9698*vdd}
+ {0.300*tclk} {0.9812*vdd}  {0.325*tclk} {0.9857*vdd}  {0.350*tclk} {0.9783*vdd}  {0.375*tclk} {0.9548*vdd}
+ {0.400*tclk} {0.9143*vdd}  {0.425*tclk} {0.8592*vdd}  {0.450*tclk} {0.7929*vdd}  {0.475*tclk} {0.7190*vdd}
+ {0.500*tclk} {0.6403*vdd}  {0.525*tclk} {0.5592*vdd}  {0.550*tclk} {0.4777*vdd}  {0.575*tclk} {0.3982*vdd}
+ {0.600*tclk} {0.3232*vdd}  {0.625*tclk} {0.2561*vdd}  {0.650*tclk} {0.1986*vdd}  {0.675*tclk} {0.1525*vdd}
+ {0.700*tclk} {0.1167*vdd}  {0.725*tclk} {0.0906*vdd}  {0.750*tclk} {0.0723*vdd}  {0.775*tclk} {0.0626*vdd}
+ {0.800*tclk} {0.0630*vdd}  {0.825*tclk} {0.0762*vdd}  {0.850*tclk} {0.1037*vdd}  {0.875*tclk} {0.1461*vdd}
+ {0.900*tclk} {0.2022*vdd}  {0.925*tclk} {0.2690*vdd}  {0.950*tclk} {0.3432*vdd}  {0.975*tclk} {0.4210*vdd}
+ {1.000*tclk} {0.5000*vdd}
+ ) r=0

* ----------------------------------------------------------------------------
* clk180
* ----------------------------------------------------------------------------
vclk180 src180 0 pwl(
+ {0.000*tclk} {0.0723*vdd}  {0.025*tclk} {0.0626*vdd}  {0.050*tclk} {0.0630*vdd}  {0.075*tclk} {0.0762*vdd}
+ {0.100*tclk} {0.1037*vdd}  {0.125*tclk} {0.1461*vdd}  {0.150*tclk} {0.2022*vdd}  {0.175*tclk} {0.2690*vdd}
+ {0.200*tclk} {0.3432*vdd}  {0.225*tclk} {0.4210*vdd}  {0.250*tclk} {0.5000*vdd}  {0.275*tclk} {0.5753*vdd}
+ {0.300*tclk} {0.6454*vdd}  {0.325*tclk} {0.7086*vdd}  {0.350*tclk} {0.7637*vdd}  {0.375*tclk} {0.8107*vdd}
+ {0.400*tclk} {0.8501*vdd}  {0.425*tclk} {0.8834*vdd}  {0.450*tclk} {0.9111*vdd}  {0.475*tclk} {0.9344*vdd}
+ {0.500*tclk} {0.9537*vdd}  {0.525*tclk} {0.9698*vdd}  {0.550*tclk} {0.9812*vdd}  {0.575*tclk} {0.9857*vdd}
+ {0.600*tclk} {0.9783*vdd}  {0.625*tclk} {0.9548*vdd}  {0.650*tclk} {0.9143*vdd}  {0.675*tclk} {0.8592*vdd}
+ {0.700*tclk} {0.7929*vdd}  {0.725*tclk} {0.7190*vdd}  {0.750*tclk} {0.6403*vdd}  {0.775*tclk} {0.5592*vdd}
+ {0.800*tclk} {0.4777*vdd}  {0.825*tclk} {0.3982*vdd}  {0.850*tclk} {0.3232*vdd}  {0.875*tclk} {0.2561*vdd}
+ {0.900*tclk} {0.1986*vdd}  {0.925*tclk} {0.1525*vdd}  {0.950*tclk} {0.1167*vdd}  {0.975*tclk} {0.0906*vdd}
+ {1.000*tclk} {0.0723*vdd}
+ ) r=0

* ----------------------------------------------------------------------------
* clk270
* ----------------------------------------------------------------------------
vclk270 src270 0 pwl(
+ {0.000*tclk} {0.6403*vdd}  {0.025*tclk} {0.5592*vdd}  {0.050*tclk} {0.4777*vdd}  {0.075*tclk} {0.3982*vdd}
+ {0.100*tclk} {0.3232*vdd}  {0.125*tclk} {0.2561*vdd}  {0.150*tclk} {0.1986*vdd}  {0.175*tclk} {0.1525*vdd}
+ {0.200*tclk} {0.1167*vdd}  {0.225*tclk} {0.0906*vdd}  {0.250*tclk} {0.0723*vdd}  {0.275*tclk} {0.0626*vdd}
+ {0.300*tclk} {0.0630*vdd}  {0.325*tclk} {0.0762*vdd}  {0.350*tclk} {0.1037*vdd}  {0.375*tclk} {0.1461*vdd}
+ {0.400*tclk} {0.2022*vdd}  {0.425*tclk} {0.2690*vdd}  {0.450*tclk} {0.3432*vdd}  {0.475*tclk} {0.4210*vdd}
+ {0.500*tclk} {0.5000*vdd}  {0.525*tclk} {0.5753*vdd}  {0.550*tclk} {0.6454*vdd}  {0.575*tclk} {0.7086*vdd}
+ {0.600*tclk} {0.7637*vdd}  {0.625*tclk} {0.8107*vdd}  {0.650*tclk} {0.8501*vdd}  {0.675*tclk} {0.8834*vdd}
+ {0.700*tclk} {0.9111*vdd}  {0.725*tclk} {0.9344*vdd}  {0.750*tclk} {0.9537*vdd}  {0.775*tclk} {0.9698*vdd}
+ {0.800*tclk} {0.9812*vdd}  {0.825*tclk} {0.9857*vdd}  {0.850*tclk} {0.9783*vdd}  {0.875*tclk} {0.9548*vdd}
+ {0.900*tclk} {0.9143*vdd}  {0.925*tclk} {0.8592*vdd}  {0.950*tclk} {0.7929*vdd}  {0.975*tclk} {0.7190*vdd}
+ {1.000*tclk} {0.6403*vdd}
+ ) r=0
