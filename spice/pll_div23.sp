* ============================================================================
* pll_div23.sp    Static CMOS 2/3 modulus cell
* ============================================================================

.subckt pll_div23 vdd vss clk p modin out modout

* clock phases
Nc_i1n ckb clk vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, 3 fins of pass and hold gates
Nc_i1p ckb clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, 3 fins of pass and hold gates
Nc_i2n ck ckb vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, 3 fins of pass and hold gates
Nc_i2p ck ckb vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, 3 fins of pass and hold gates

* output flop, next out = not (out or modout and p)
Ng1_po j1 out vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, minimum
Ng1_pm d1 modout j1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, minimum
Ng1_pp d1 p j1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, minimum
Ng1_no d1 out vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, minimum
Ng1_nm d1 modout k1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, minimum
Ng1_np k1 p vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, minimum
Nf1_tmn d1 ckb mf1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master pass gate
Nf1_tmp d1 ck mf1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master pass gate
Nf1_imn mbf1 mf1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master
Nf1_imp mbf1 mf1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master
Nf1_kmpa f1_kmu mbf1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master hold
Nf1_kmpc mf1 ckb f1_kmu vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master hold
Nf1_kmnc mf1 ck f1_kmw vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master hold
Nf1_kmna f1_kmw mbf1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master hold
Nf1_tsn mbf1 ck sf1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave pass gate
Nf1_tsp mbf1 ckb sf1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave pass gate
Nf1_isn out sf1 vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, flop output
Nf1_isp out sf1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, flop output
Nf1_kspa f1_ksu out vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave hold
Nf1_kspc sf1 ck f1_ksu vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave hold
Nf1_ksnc sf1 ckb f1_ksw vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave hold
Nf1_ksna f1_ksw out vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave hold

* end-of-cycle flop, next modout = modin and out
Ng2_pm d2b modin vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, minimum
Ng2_po d2b out vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, minimum
Ng2_nm d2b modin k2 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, minimum
Ng2_no k2 out vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, minimum
Ng2_in d2 d2b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, data has a whole period
Ng2_ip d2 d2b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, data has a whole period
Nf2_tmn d2 ckb mf2 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master pass gate
Nf2_tmp d2 ck mf2 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master pass gate
Nf2_imn mbf2 mf2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master
Nf2_imp mbf2 mf2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master
Nf2_kmpa f2_kmu mbf2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master hold
Nf2_kmpc mf2 ckb f2_kmu vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master hold
Nf2_kmnc mf2 ck f2_kmw vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master hold
Nf2_kmna f2_kmw mbf2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, master hold
Nf2_tsn mbf2 ck sf2 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave pass gate
Nf2_tsp mbf2 ckb sf2 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave pass gate
Nf2_isn modout sf2 vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, flop output
Nf2_isp modout sf2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, flop output
Nf2_kspa f2_ksu modout vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave hold
Nf2_kspc sf2 ck f2_ksu vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave hold
Nf2_ksnc sf2 ckb f2_ksw vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave hold
Nf2_ksna f2_ksw modout vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave hold

* wire loads
Cw_ckb ckb vss {0.15f*wire_scale}
Cw_ck ck vss {0.15f*wire_scale}
Cw_j1 j1 vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_k1 k1 vss {0.15f*wire_scale}
Cw_mf1 mf1 vss {0.15f*wire_scale}
Cw_mbf1 mbf1 vss {0.15f*wire_scale}
Cw_f1_kmu f1_kmu vss {0.15f*wire_scale}
Cw_f1_kmw f1_kmw vss {0.15f*wire_scale}
Cw_sf1 sf1 vss {0.15f*wire_scale}
Cw_out out vss {0.3f*wire_scale} ; to the next cell
Cw_f1_ksu f1_ksu vss {0.15f*wire_scale}
Cw_f1_ksw f1_ksw vss {0.15f*wire_scale}
Cw_d2b d2b vss {0.15f*wire_scale}
Cw_k2 k2 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_mf2 mf2 vss {0.15f*wire_scale}
Cw_mbf2 mbf2 vss {0.15f*wire_scale}
Cw_f2_kmu f2_kmu vss {0.15f*wire_scale}
Cw_f2_kmw f2_kmw vss {0.15f*wire_scale}
Cw_sf2 sf2 vss {0.15f*wire_scale}
Cw_modout modout vss {0.3f*wire_scale} ; to the faster cell
Cw_f2_ksu f2_ksu vss {0.15f*wire_scale}
Cw_f2_ksw f2_ksw vss {0.15f*wire_scale}
.ends pll_div23
