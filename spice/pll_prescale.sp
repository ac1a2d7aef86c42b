* ============================================================================
* pll_prescale.sp    Divide-by-8 TSPC prescaler for the replica count
* ============================================================================

.subckt pll_prescale vdd vss in en out

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* In standby the first clock is held low and every state node is pulled low,
* so every cell's clock stays low and no reset fights a stage.
Nen_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, static
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, static
Ng_pa ckb in vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, rise of the gated clock at the top frequency
Ng_pb ckb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, static input
Ng_na ckb in gs vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u ; 4 fins, two-high stack at the top frequency
Ng_nb gs en vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u ; 4 fins, two-high stack at the top frequency
Ng_in ck1 ckb vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u ; 4 fins, clock spine of the first cell
Ng_ip ck1 ckb vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u ; 4 fins, clock spine of the first cell

* ----------------------------------------------------------------------------
* First cell, clocked at the replica's frequency
* ----------------------------------------------------------------------------
* next q1 = not q1 on each rising ck1
N1_pd a1 q1 vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, two-high stack in half a period at 10 GHz
N1_pck x1 ck1 a1 vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, two-high stack in half a period at 10 GHz
N1_nd x1 q1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, single pull-down
N1_s2p y1 ck1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, precharge within half a clock
N1_s2n y1 x1 d1 vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, evaluate before the output stack
N1_s2c d1 ck1 vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, evaluate before the output stack
N1_s3p q1 y1 vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, output rise
N1_s3c q1 ck1 e1 vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, weaker than stage 2 to limit the dip
N1_s3n e1 y1 vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, weaker than stage 2 to limit the dip
N1_in q1b q1 vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, drives the output to the next cell
N1_ip q1b q1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, drives the output to the next cell
N1_kn q1 q1b vss vss nmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage
N1_kp q1 q1b vdd vdd pmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage
N1_rst q1 enb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, holds q1 low in standby over the keeper
N1_on ck2 q1b vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, clock of the second cell
N1_op ck2 q1b vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, clock of the second cell

* ----------------------------------------------------------------------------
* Second cell, at half the replica's frequency
* ----------------------------------------------------------------------------
N2_pd a2 q2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, two-high stack at half the rate
N2_pck x2 ck2 a2 vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, two-high stack at half the rate
N2_nd x2 q2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, single pull-down
N2_s2p y2 ck2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, precharge has a quarter of the first cell's load
N2_s2n y2 x2 d2 vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, evaluate before the output stack
N2_s2c d2 ck2 vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, evaluate before the output stack
N2_s3p q2 y2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, output rise
N2_s3c q2 ck2 e2 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, weaker than stage 2 to limit the dip
N2_s3n e2 y2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, weaker than stage 2 to limit the dip
N2_in q2b q2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, keeper and output drive only
N2_ip q2b q2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, keeper and output drive only
N2_kn q2 q2b vss vss nmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage
N2_kp q2 q2b vdd vdd pmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage
N2_rst q2 enb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, holds q2 low in standby over the keeper
N2_on ck3 q2b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, clock of the third cell
N2_op ck3 q2b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, clock of the third cell

* ----------------------------------------------------------------------------
* Third cell, at a quarter of the replica's frequency
* ----------------------------------------------------------------------------
N3_pd a3 q3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, two-high stack
N3_pck x3 ck3 a3 vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, two-high stack
N3_nd x3 q3 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, single pull-down
N3_s2p y3 ck3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, precharge of a small node
N3_s2n y3 x3 d3 vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, evaluate before the output stack
N3_s2c d3 ck3 vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, evaluate before the output stack
N3_s3p q3 y3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, output rise
N3_s3c q3 ck3 e3 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, weaker than stage 2 to limit the dip
N3_s3n e3 y3 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, weaker than stage 2 to limit the dip
N3_in q3b q3 vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, drives the output stage
N3_ip q3b q3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, drives the output stage
N3_kn q3 q3b vss vss nmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage
N3_kp q3 q3b vdd vdd pmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage
N3_rst q3 enb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, holds q3 low in standby over the keeper

* ----------------------------------------------------------------------------
* Output to the logic
* ----------------------------------------------------------------------------
No_n out q3b vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u ; 4 fins, the counter's clock pin and its route
No_p out q3b vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u ; 4 fins, the counter's clock pin and its route

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_in in vss {0.3f*wire_scale} ; from the replica beside it
Cw_en en vss {0.3f*wire_scale} ; enable branch from the ring's
Cw_enb enb vss {0.3f*wire_scale} ; to the three resets
Cw_ckb ckb vss {0.15f*wire_scale}
Cw_gs gs vss {0.15f*wire_scale}
Cw_ck1 ck1 vss {0.3f*wire_scale} ; clock spine of the first cell
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_y1 y1 vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_e1 e1 vss {0.15f*wire_scale}
Cw_q1b q1b vss {0.15f*wire_scale}
Cw_ck2 ck2 vss {0.3f*wire_scale} ; to the second cell
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_y2 y2 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_q2 q2 vss {0.15f*wire_scale}
Cw_e2 e2 vss {0.15f*wire_scale}
Cw_q2b q2b vss {0.15f*wire_scale}
Cw_ck3 ck3 vss {0.3f*wire_scale} ; to the third cell
Cw_a3 a3 vss {0.15f*wire_scale}
Cw_x3 x3 vss {0.15f*wire_scale}
Cw_y3 y3 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_q3 q3 vss {0.15f*wire_scale}
Cw_e3 e3 vss {0.15f*wire_scale}
Cw_q3b q3b vss {0.15f*wire_scale}
Cw_out out vss {2f*wire_scale} ; route to the logic's counter
.ends pll_prescale
