* ============================================================================
* pll_divider.sp    Programmable divider, N = 16 to 31, retimed
* ============================================================================

.subckt pll_divider vdd vss clk en p3 p2 p1 p0 out

* clock gate, stops with out high after en falls
Ng_ien enb en vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, static input
Ng_iep enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, static input
Ng_icn clkb clk vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, latch clock only
Ng_icp clkb clk vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, latch clock only
Ng_dpa dg enb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, one cycle to settle
Ng_dpb dg out vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, one cycle to settle
Ng_dna dg enb ga vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, one cycle to settle
Ng_dnb ga out vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, one cycle to settle
Ng_tn dg clkb run vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, latch open while clk is low
Ng_tp dg clk run vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, latch open while clk is low
Ng_irn runb run vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, latch
Ng_irp runb run vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, latch
Ng_kpa g_ku runb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, latch hold
Ng_kpc run clkb g_ku vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, latch hold
Ng_knc run clk g_kw vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, latch hold
Ng_kna g_kw runb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, latch hold
Ng_npa gclkb clk gb vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u ; 6 fins, stacked, drives 23 fins
Ng_npb gb run vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u ; 6 fins, stacked, drives 23 fins
Ng_ppa gclkb clk vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u ; 4 fins, drives 23 fins
Ng_ppb gclkb run vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u ; 4 fins, drives 23 fins
Ng_ign gclk gclkb vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u ; 6 fins, drives 26 fins of clock gates
Ng_igp gclk gclkb vdd vdd pmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u ; 6 fins, drives 26 fins of clock gates

* modulus chain, p0 in the fastest cell
Xc0 vdd vss gclk p0 mod1 o0 mod0 pll_div23_tspc
Xc1 vdd vss o0 p1 mod2 o1 mod1 pll_div23
Xc2 vdd vss o1 p2 mod3 o2 mod2 pll_div23
Xc3 vdd vss o2 p3 vdd o3 mod3 pll_div23

* retiming flop, falling edge of gclkb, complementary TSPC
Nr_pd rx mod0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, single pull-up
Nr_nd ra mod0 vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, data arrives late in the period
Nr_nck rx gclkb ra vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, data arrives late in the period
Nr_s2n ry gclkb vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, discharge within half a clock
Nr_s2p ry rx rb vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, evaluate ahead of the output stack
Nr_s2c rb gclkb vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, evaluate ahead of the output stack
Nr_s3n rq ry vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, output fall sets the delay
Nr_s3c re gclkb vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, restores the idle level in one period
Nr_s3p rq ry re vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u ; 3 fins, restores the idle level in one period
Nr_ion out rq vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u ; 4 fins, output edge into the PFD and counter
Nr_iop out rq vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u ; 4 fins, output edge into the PFD and counter
Nr_kn rq out vss vss nmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage
Nr_kp rq out vdd vdd pmos_lvt l=160n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin at 8x Lmin, only holds against leakage

* wire loads
Cw_enb enb vss {0.15f*wire_scale}
Cw_clkb clkb vss {0.15f*wire_scale}
Cw_dg dg vss {0.15f*wire_scale}
Cw_ga ga vss {0.15f*wire_scale}
Cw_run run vss {0.15f*wire_scale}
Cw_runb runb vss {0.15f*wire_scale}
Cw_g_ku g_ku vss {0.15f*wire_scale}
Cw_g_kw g_kw vss {0.15f*wire_scale}
Cw_gclkb gclkb vss {0.15f*wire_scale}
Cw_gb gb vss {0.15f*wire_scale}
Cw_gclk gclk vss {0.5f*wire_scale} ; clock spine to the first cell and retiming flop
Cw_rx rx vss {0.15f*wire_scale}
Cw_ra ra vss {0.15f*wire_scale}
Cw_ry ry vss {0.15f*wire_scale}
Cw_rb rb vss {0.15f*wire_scale}
Cw_rq rq vss {0.15f*wire_scale}
Cw_re re vss {0.15f*wire_scale}
Cw_out out vss {1f*wire_scale} ; route to the PFD and counter
Cw_o0 o0 vss {0.15f*wire_scale}
Cw_o1 o1 vss {0.15f*wire_scale}
Cw_o2 o2 vss {0.15f*wire_scale}
Cw_o3 o3 vss {0.15f*wire_scale}
Cw_mod0 mod0 vss {0.15f*wire_scale}
Cw_mod1 mod1 vss {0.15f*wire_scale}
Cw_mod2 mod2 vss {0.15f*wire_scale}
Cw_mod3 mod3 vss {0.15f*wire_scale}
.ends pll_divider
