* ============================================================================
* pll_div23_tspc.sp    First 2/3 modulus cell in TSPC logic
* ============================================================================

.subckt pll_div23_tspc vdd vss clk p modin out modout

* swallow enable
Nsw_na swb modin f0 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, static input
Nsw_nb f0 p vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, static input
Nsw_pa swb modin vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, static input
Nsw_pb swb p vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, static input
Nsw_in sw swb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, changes once a cycle
Nsw_ip sw swb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, changes once a cycle

* state flop, next q1 = not (q1 or q2 and sw)
Nf1_pq1 a1 q1 vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, three-high stack in half a period
Nf1_pq2 b1 q2 a1 vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, three-high stack in half a period
Nf1_psw b1 sw a1 vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, three-high stack in half a period
Nf1_pck x1 clk b1 vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, three-high stack in half a period
Nf1_nq1 x1 q1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, discharge has a whole period
Nf1_nq2 x1 q2 c1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, discharge has a whole period
Nf1_nsw c1 sw vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, discharge has a whole period
Nf1_s2p y1 clk vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, precharge within half a clock
Nf1_s2n y1 x1 df1 vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, evaluate before the output stack
Nf1_s2c df1 clk vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, evaluate before the output stack
Nf1_s3p q1 y1 vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, output rise
Nf1_s3c q1 clk ef1 vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, q1 falls inside the fast loop
Nf1_s3n ef1 y1 vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, q1 falls inside the fast loop
Nf1_in q1b q1 vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, drives the output stage
Nf1_ip q1b q1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, drives the output stage
Nf1_kn q1 q1b vss vss nmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage
Nf1_kp q1 q1b vdd vdd pmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage

* delay flop, next q2b = not q1
Nf2_pd a2 q1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, two-high stack in half a period
Nf2_pck x2 clk a2 vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, two-high stack in half a period
Nf2_nd x2 q1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, single pull-down
Nf2_s2p y2 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, precharge within half a clock
Nf2_s2n y2 x2 df2 vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, evaluate before the output stack
Nf2_s2c df2 clk vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, evaluate before the output stack
Nf2_s3p q2b y2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, output rise
Nf2_s3c q2b clk ef2 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, weaker than stage 2 to limit the dip
Nf2_s3n ef2 y2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, weaker than stage 2 to limit the dip
Nf2_in q2 q2b vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, drives the state flop
Nf2_ip q2 q2b vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, drives the state flop
Nf2_kn q2b q2 vss vss nmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage
Nf2_kp q2b q2 vdd vdd pmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage

* end-of-cycle flop, next modout = modin and q2, unbuffered for speed
Nf3_imn modinb modin vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, static between cycles
Nf3_imp modinb modin vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, static between cycles
Nf3_pm a3 modinb vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, three-high stack in half a period
Nf3_pq b3 q2b a3 vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, three-high stack in half a period
Nf3_pck x3 clk b3 vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, three-high stack in half a period
Nf3_nm x3 modinb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, single pull-down
Nf3_nq x3 q2b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, single pull-down
Nf3_s2p y3 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, precharge within half a clock
Nf3_s2n y3 x3 df3 vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, evaluate before the output stack
Nf3_s2c df3 clk vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, evaluate before the output stack
Nf3_s3p modout y3 vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, output rise
Nf3_s3c modout clk ef3 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, weaker than stage 2 to limit the dip
Nf3_s3n ef3 y3 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, weaker than stage 2 to limit the dip
Nf3_in mqb modout vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, keeper drive only
Nf3_ip mqb modout vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, keeper drive only
Nf3_kn modout mqb vss vss nmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage
Nf3_kp modout mqb vdd vdd pmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage

* output to the next cell
No_in out q1b vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, clock of the next cell
No_ip out q1b vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, clock of the next cell

* wire loads
Cw_swb swb vss {0.15f*wire_scale}
Cw_f0 f0 vss {0.15f*wire_scale}
Cw_sw sw vss {0.15f*wire_scale}
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_c1 c1 vss {0.15f*wire_scale}
Cw_y1 y1 vss {0.15f*wire_scale}
Cw_df1 df1 vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_ef1 ef1 vss {0.15f*wire_scale}
Cw_q1b q1b vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_y2 y2 vss {0.15f*wire_scale}
Cw_df2 df2 vss {0.15f*wire_scale}
Cw_q2b q2b vss {0.15f*wire_scale}
Cw_ef2 ef2 vss {0.15f*wire_scale}
Cw_q2 q2 vss {0.15f*wire_scale}
Cw_modinb modinb vss {0.15f*wire_scale}
Cw_a3 a3 vss {0.15f*wire_scale}
Cw_b3 b3 vss {0.15f*wire_scale}
Cw_x3 x3 vss {0.15f*wire_scale}
Cw_y3 y3 vss {0.15f*wire_scale}
Cw_df3 df3 vss {0.15f*wire_scale}
Cw_modout modout vss {0.3f*wire_scale} ; to the retiming flop
Cw_ef3 ef3 vss {0.15f*wire_scale}
Cw_mqb mqb vss {0.15f*wire_scale}
Cw_out out vss {0.3f*wire_scale} ; to the next cell
Cw_clk clk vss {0.5f*wire_scale} ; clock spine to three flops
.ends pll_div23_tspc
