* Two-family clock generator

.subckt clockgen clk en p1s p1sb p1se p1seb p1q p1a p1ab p2s p2sb p2se p2seb p2q p2a p2ab vdd vss

* enable, released at the first rising edge of clk
* Holding the phases until a clock edge keeps a late enable from cutting a short amplify phase.
xsync enq enqb clk vdd en vdd vss sg13g2_dfrbp_1

* gated clock, low while en is low
xckn ckn clk en vdd vss sg13g2_nand2_2
xck ck ckn vdd vss sg13g2_inv_2

* odd family samples while clk is high, once p2se has fallen
* The gate senses the loaded p2se net itself. It is bypassed while p1se is already high, so the
* odd family does not glitch at the wake edge, where both families leave their parked high level.
xg1 g1 p2se p1seb vdd vss sg13g2_nand2_1
xt1 t1 ck p1ab_late g1 vdd vss sg13g2_nand3_1
xse1 se1 enq t1 vdd vss sg13g2_nand2_2
xse1n se1n se1 vdd vss sg13g2_inv_4
xp1se p1se se1n vdd vss sg13g2_inv_8
xp1seb p1seb se1 vdd vss sg13g2_inv_8

* odd sampling switches open after the summing-node switches
xs1d s1d se1 vdd vss sg13g2_dlygate4sd1_1
xs1n s1n s1d vdd vss sg13g2_inv_2
xs1p s1p s1n vdd vss sg13g2_inv_4
xp1s p1s s1n vdd vss sg13g2_inv_8
xp1sb p1sb s1p vdd vss sg13g2_inv_8

* odd strobe, from the fall of p1se to the rise of clk
xq1n q1n ckn p1seb vdd vss sg13g2_nand2_1
xp1q p1q q1n vdd vss sg13g2_inv_4

* odd amplify, after the comparators and until p2se has fallen
xa1d a1d p1q vdd vss sg13g2_dlygate4sd3_1
xa1g a1g a1d p1seb vdd vss sg13g2_and2_1
xp2sel p2se_late p2se vdd vss sg13g2_dlygate4sd2_1
xa1n a1n p2se p2se_late a1g vdd vss sg13g2_o21ai_1
xa1nn a1nn a1n vdd vss sg13g2_inv_2
xa1p a1p a1nn vdd vss sg13g2_inv_4
xp1a p1a a1p vdd vss sg13g2_inv_8
xp1ab p1ab a1nn vdd vss sg13g2_inv_8
xp1abl p1ab_late p1ab vdd vss sg13g2_dlygate4sd2_1

* even family samples while clk is low, once p1se has fallen
xg2 g2 p1se p2seb vdd vss sg13g2_nand2_1
xt2 t2 ckn p2ab_late g2 vdd vss sg13g2_nand3_1
xse2 se2 enq t2 vdd vss sg13g2_nand2_2
xse2n se2n se2 vdd vss sg13g2_inv_4
xp2se p2se se2n vdd vss sg13g2_inv_8
xp2seb p2seb se2 vdd vss sg13g2_inv_8

* even sampling switches
xs2d s2d se2 vdd vss sg13g2_dlygate4sd1_1
xs2n s2n s2d vdd vss sg13g2_inv_2
xs2p s2p s2n vdd vss sg13g2_inv_4
xp2s p2s s2n vdd vss sg13g2_inv_8
xp2sb p2sb s2p vdd vss sg13g2_inv_8

* even strobe
xq2n q2n ck p2seb vdd vss sg13g2_nand2_1
xp2q p2q q2n vdd vss sg13g2_inv_4

* even amplify, until p1se has fallen
xa2d a2d p2q vdd vss sg13g2_dlygate4sd3_1
xa2g a2g a2d p2seb vdd vss sg13g2_and2_1
xp1sel p1se_late p1se vdd vss sg13g2_dlygate4sd2_1
xa2n a2n p1se p1se_late a2g vdd vss sg13g2_o21ai_1
xa2nn a2nn a2n vdd vss sg13g2_inv_2
xa2p a2p a2nn vdd vss sg13g2_inv_4
xp2a p2a a2p vdd vss sg13g2_inv_8
xp2ab p2ab a2nn vdd vss sg13g2_inv_8
xp2abl p2ab_late p2ab vdd vss sg13g2_dlygate4sd2_1

* parked levels, a guess for the operating point
* With en low every phase is fixed, but the synchroniser's latches and the loops through g1, g2,
* p1ab_late and p2ab_late make gmin stepping fail at slow_cold unless the solver starts near the
* parked state.
.nodeset v(enq)=0 v(enqb)={vdd} v(se1)={vdd} v(se2)={vdd} v(p1seb)=0 v(p2seb)=0
+ v(g1)={vdd} v(g2)={vdd} v(t1)={vdd} v(t2)={vdd} v(p1a)=0 v(p1ab)={vdd} v(p2a)=0 v(p2ab)={vdd}

.ends clockgen
