*-----------------------------------------------------------------------
* review_dice_latch.sp  DICE flip-flop parts for review testbenches
*-----------------------------------------------------------------------

*-----------------------------------------------------------------------
* Gates
*-----------------------------------------------------------------------

.subckt review_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.74u l=0.13u
XP y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends review_inv

.subckt review_buf a y vdd vss
X1 a a_n vdd vss review_inv
X2 a_n y vdd vss review_inv
.ends review_buf

.subckt review_tgate a b en en_n vdd vss
XN a en   b vss sg13_lv_nmos w=0.74u l=0.13u
XP a en_n b vdd sg13_lv_pmos w=1.12u l=0.13u
.ends review_tgate

*-----------------------------------------------------------------------
* DICE storage cell
*-----------------------------------------------------------------------

.subckt review_dice n1 n2 n3 n4 vdd vss
XP1 n1 n4 vdd vdd sg13_lv_pmos w=0.42u l=0.42u
XN1 n1 n2 vss vss sg13_lv_nmos w=0.42u l=0.42u
XP2 n2 n1 vdd vdd sg13_lv_pmos w=0.42u l=0.42u
XN2 n2 n3 vss vss sg13_lv_nmos w=0.42u l=0.42u
XP3 n3 n2 vdd vdd sg13_lv_pmos w=0.42u l=0.42u
XN3 n3 n4 vss vss sg13_lv_nmos w=0.42u l=0.42u
XP4 n4 n3 vdd vdd sg13_lv_pmos w=0.42u l=0.42u
XN4 n4 n1 vss vss sg13_lv_nmos w=0.42u l=0.42u
.ends review_dice

*-----------------------------------------------------------------------
* Master latch, open while clk is low
*-----------------------------------------------------------------------

.subckt review_master d clk clk_n n1 n2 n3 n4 vdd vss
Xinv_d   d   d_n   vdd vss review_inv
Xinv_dn  d_n d_buf vdd vss review_inv
Xtg1     d_buf n1 clk_n clk vdd vss review_tgate
Xtg2     d_n   n2 clk_n clk vdd vss review_tgate
Xtg3     d_buf n3 clk_n clk vdd vss review_tgate
Xtg4     d_n   n4 clk_n clk vdd vss review_tgate
Xcell    n1 n2 n3 n4 vdd vss review_dice
.ends review_master

*-----------------------------------------------------------------------
* Slave latches, open while clk is high
*-----------------------------------------------------------------------

* shared driver from m1
.subckt review_slave_shared m1 clk clk_n n1 n2 n3 n4 vdd vss
Xinv_m   m1   m1_n   vdd vss review_inv
Xinv_mn  m1_n m1_buf vdd vss review_inv
Xtg1     m1_buf n1 clk clk_n vdd vss review_tgate
Xtg2     m1_n   n2 clk clk_n vdd vss review_tgate
Xtg3     m1_buf n3 clk clk_n vdd vss review_tgate
Xtg4     m1_n   n4 clk clk_n vdd vss review_tgate
Xcell    n1 n2 n3 n4 vdd vss review_dice
.ends review_slave_shared

* own buffer per node
.subckt review_slave_split m1 m2 m3 m4 clk clk_n n1 n2 n3 n4 vdd vss
Xbuf1    m1 b1 vdd vss review_buf
Xbuf2    m2 b2 vdd vss review_buf
Xbuf3    m3 b3 vdd vss review_buf
Xbuf4    m4 b4 vdd vss review_buf
Xtg1     b1 n1 clk clk_n vdd vss review_tgate
Xtg2     b2 n2 clk clk_n vdd vss review_tgate
Xtg3     b3 n3 clk clk_n vdd vss review_tgate
Xtg4     b4 n4 clk clk_n vdd vss review_tgate
Xcell    n1 n2 n3 n4 vdd vss review_dice
.ends review_slave_split
