* ============================================================================
* qd_coils.sp      Transformer and top inductor pi models
* ============================================================================
* The kit has no inductor model, so these coils are plain L, K, R and C
* elements and stay outside the drawn core. Each winding half is L in series
* with its DC resistance and a skin-effect branch (rskin parallel lskin). The
* branch adds the rest of the 5 GHz loss, so that Q is qcoil at 5 GHz while the
* DC resistance stays near 1 ohm.

.subckt qd_coils ip in qp qn gip gin gqp gqn vg vosc vss

* ----------------------------------------------------------------------------
* Values
* ----------------------------------------------------------------------------
* The inductances are 0.94 of the first plan (1.2 nH primary, 2.4 nH top),
* which puts band 16 back at 5 GHz at tt on the drawn core's extraction.
.param w5g    = 3.14159e10
.param skin   = 3
.param lhalf  = 0.564n
.param ltop   = 2.256n
.param rhalf  = 0.4
.param rsec   = 0.5
.param rtop   = 1.2
.param khalf  = 0.9

* loss at 5 GHz, then the skin branch that makes it up above the DC part
.param rhalf5 = {w5g*lhalf/qcoil}
.param rtop5  = {w5g*ltop/qcoil}
.param rskinh = {(rhalf5-rhalf)*(1+skin*skin)/(skin*skin)}
.param rskins = {(rhalf5-rsec)*(1+skin*skin)/(skin*skin)}
.param rskint = {(rtop5-rtop)*(1+skin*skin)/(skin*skin)}
.param lskinh = {skin*rskinh/w5g}
.param lskins = {skin*rskins/w5g}
.param lskint = {skin*rskint/w5g}

* winding capacitance to substrate, split over the ends
.param cpri   = 40f
.param csec   = 30f
.param cend   = 20f

* ----------------------------------------------------------------------------
* Transformer I
* ----------------------------------------------------------------------------
* The secondary half that faces ip ends on gin, so that each gate swings
* against its own drain.
lpia  ip   pia1  {lhalf}
rpia  pia1 pia2  {rhalf}
rxpia pia2 cti   {rskinh}
lxpia pia2 cti   {lskinh}
lpib  cti  pib1  {lhalf}
rpib  pib1 pib2  {rhalf}
rxpib pib2 in    {rskinh}
lxpib pib2 in    {lskinh}

lsia  gin  sia1  {lhalf}
rsia  sia1 sia2  {rsec}
rxsia sia2 vg    {rskins}
lxsia sia2 vg    {lskins}
lsib  vg   sib1  {lhalf}
rsib  sib1 sib2  {rsec}
rxsib sib2 gip   {rskins}
lxsib sib2 gip   {lskins}

kia   lpia lsia  {khalf}
kib   lpib lsib  {khalf}

cip   ip   vss   {cpri}
cin   in   vss   {cpri}
cgip  gip  vss   {csec}
cgin  gin  vss   {csec}

* ----------------------------------------------------------------------------
* Transformer Q
* ----------------------------------------------------------------------------
lpqa  qp   pqa1  {lhalf}
rpqa  pqa1 pqa2  {rhalf}
rxpqa pqa2 ctq   {rskinh}
lxpqa pqa2 ctq   {lskinh}
lpqb  ctq  pqb1  {lhalf}
rpqb  pqb1 pqb2  {rhalf}
rxpqb pqb2 qn    {rskinh}
lxpqb pqb2 qn    {lskinh}

lsqa  gqn  sqa1  {lhalf}
rsqa  sqa1 sqa2  {rsec}
rxsqa sqa2 vg    {rskins}
lxsqa sqa2 vg    {lskins}
lsqb  vg   sqb1  {lhalf}
rsqb  sqb1 sqb2  {rsec}
rxsqb sqb2 gqp   {rskins}
lxsqb sqb2 gqp   {lskins}

kqa   lpqa lsqa  {khalf}
kqb   lpqb lsqb  {khalf}

cqp   qp   vss   {cpri}
cqn   qn   vss   {cpri}
cgqp  gqp  vss   {csec}
cgqn  gqn  vss   {csec}

* ----------------------------------------------------------------------------
* Top inductor
* ----------------------------------------------------------------------------
* Both centre taps join under the top inductor, which carries the second
* harmonic that pulls the two cells into quadrature.
rtap  cti  ctr   0.05
rtaq  ctq  ctr   0.05
ltp   vosc tp1   {ltop}
rtp   tp1  tp2   {rtop}
rxtp  tp2  ctr   {rskint}
lxtp  tp2  ctr   {lskint}
ctpv  vosc vss   {cend}
ctpc  ctr  vss   {cend}

.ends qd_coils
