* ============================================================================
* pll_pfd.sp    Three-state PFD with reset delay and lock window
* ============================================================================

.subckt pll_pfd vdd vss ref fb en up up_b dn dn_b win

* ----------------------------------------------------------------------------
* Phase detector
* ----------------------------------------------------------------------------

* up flip-flop, D tied high
Nu1pa u1 u4 vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u       ; 2 fins, one gate load
Nu1pb u1 u2 vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nu1nb u1_s1 u2 vss vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nu1na u1 u4 u1_s1 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nu2pa u2 u1 vdd vdd pmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u       ; 3 fins, first gate of the ref path
Nu2pb u2 ref vdd vdd pmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nu2pc u2 clr_b vdd vdd pmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nu2nc u2_s2 clr_b vss vss nmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nu2nb u2_s1 ref u2_s2 vss nmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nu2na u2 u1 u2_s1 vss nmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nu3pa u3 u2 vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u       ; 2 fins, off the ref path
Nu3pb u3 ref vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nu3pc u3 u4 vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nu3nc u3_s2 u4 vss vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nu3nb u3_s1 ref u3_s2 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nu3na u3 u2 u3_s1 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nu4pa u4 u3 vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u       ; 2 fins, one gate load
Nu4pb u4 clr_b vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nu4nb u4_s1 clr_b vss vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nu4na u4 u3 u4_s1 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nuqpa qu u2 vdd vdd pmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u       ; 3 fins, drives reset and both output paths
Nuqpb qu qu_b vdd vdd pmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nuqnb uq_s1 qu_b vss vss nmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nuqna qu u2 uq_s1 vss nmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nuqbpa qu_b qu vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u    ; 2 fins, one gate load
Nuqbpb qu_b u3 vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nuqbpc qu_b clr_b vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nuqbnc uqb_s2 clr_b vss vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nuqbnb uqb_s1 u3 uqb_s2 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nuqbna qu_b qu uqb_s1 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u

* dn flip-flop, D tied high
Nd1pa d1 d4 vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u       ; 2 fins, as the up flip-flop
Nd1pb d1 d2 vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nd1nb d1_s1 d2 vss vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nd1na d1 d4 d1_s1 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nd2pa d2 d1 vdd vdd pmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u       ; 3 fins, first gate of the fb path
Nd2pb d2 fb vdd vdd pmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nd2pc d2 clr_b vdd vdd pmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nd2nc d2_s2 clr_b vss vss nmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nd2nb d2_s1 fb d2_s2 vss nmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nd2na d2 d1 d2_s1 vss nmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nd3pa d3 d2 vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u       ; 2 fins, off the fb path
Nd3pb d3 fb vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nd3pc d3 d4 vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nd3nc d3_s2 d4 vss vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nd3nb d3_s1 fb d3_s2 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nd3na d3 d2 d3_s1 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nd4pa d4 d3 vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u       ; 2 fins, one gate load
Nd4pb d4 clr_b vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nd4nb d4_s1 clr_b vss vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nd4na d4 d3 d4_s1 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Ndqpa qd d2 vdd vdd pmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u       ; 3 fins, drives reset and both output paths
Ndqpb qd qd_b vdd vdd pmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Ndqnb dq_s1 qd_b vss vss nmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Ndqna qd d2 dq_s1 vss nmos_slvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Ndqbpa qd_b qd vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u    ; 2 fins, one gate load
Ndqbpb qd_b d3 vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Ndqbpc qd_b clr_b vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Ndqbnc dqb_s2 clr_b vss vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Ndqbnb dqb_s1 d3 dqb_s2 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Ndqbna qd_b qd dqb_s1 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u

* complementary outputs
* The always-on transmission gate matches the delay of the extra inverter, so each
* steering pair switches within 5 ps of its complement.
Nuap ua qu vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u        ; 2 fins, fan-out of two into the driver
Nuan ua qu vss vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nupp up ua vdd vdd pmos_slvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u        ; 4 fins, switch gate of about 2 fF and wire
Nupn up ua vss vss nmos_slvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u
Nubgn qu vdd ut vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u       ; 2 fins, delay of one inverter
Nubgp qu vss ut vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nupbp up_b ut vdd vdd pmos_slvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u     ; 4 fins, switch gate of about 2 fF and wire
Nupbn up_b ut vss vss nmos_slvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u
Ndap da qd vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u        ; 2 fins, fan-out of two into the driver
Ndan da qd vss vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Ndnp dn da vdd vdd pmos_slvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u        ; 4 fins, switch gate of about 2 fF and wire
Ndnn dn da vss vss nmos_slvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u
Ndbgn qd vdd dt vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u       ; 2 fins, delay of one inverter
Ndbgp qd vss dt vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Ndnbp dn_b dt vdd vdd pmos_slvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u     ; 4 fins, switch gate of about 2 fF and wire
Ndnbn dn_b dt vss vss nmos_slvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u

* reset path
* Its own five gate delays hold both outputs high for about 55 ps in lock, enough for
* full swing at the pump, so no delay stage is added. More would lengthen the on-time
* past 100 ps at ss.
Nbothpa both_b qu vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, sets the reset delay
Nbothpb both_b qd vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nbothnb both_s1 qd vss vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nbothna both_b qu both_s1 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nclrpa clr both_b vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, sets the reset delay
Nclrpb clr go vdd vdd pmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nclrnb clr_s1 go vss vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nclrna clr both_b clr_s1 vss nmos_slvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nclrbp clr_b clr vdd vdd pmos_slvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; 4 fins, drives six gates
Nclrbn clr_b clr vss vss nmos_slvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u

* enable, armed while fb is low
* The flip-flops leave reset only after fb has been low with en high, so the first
* edges that they see are a matching ref and fb pair, whichever of them leads.
Nfbbp fb_b fb vdd vdd pmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u     ; 1 fin, light load on fb
Nfbbn fb_b fb vss vss nmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Narmpa arm_b en vdd vdd pmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u   ; 1 fin, static path
Narmpb arm_b fb_b vdd vdd pmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Narmnb arm_s1 fb_b vss vss nmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Narmna arm_b en arm_s1 vss nmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ngopa go arm_b vdd vdd pmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u    ; 1 fin, static latch
Ngopb go go_b vdd vdd pmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ngonb go_s1 go_b vss vss nmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ngona go arm_b go_s1 vss nmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ngobpa go_b go vdd vdd pmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u    ; 1 fin, static latch
Ngobpb go_b en vdd vdd pmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ngobnb gob_s1 en vss vss nmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ngobna go_b go gob_s1 vss nmos_slvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u

* ----------------------------------------------------------------------------
* Lock window
* ----------------------------------------------------------------------------

* matched delays
Nrw1p rw1 ref vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u      ; 1 fin, light load on ref
Nrw1n rw1 ref vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Rrw rw1 rw2 {10k*r_scale}                ; RC part holds the window over corners
Crw rw2 vss {2.6f*c_scale}               ; with Rrw, about half the window
Nrckp rck rw2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u      ; 1 fin, sampler clock
Nrckn rck rw2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nrckbp rck_b rck vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u   ; 1 fin, sampler clock
Nrckbn rck_b rck vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nfw1p fw1 fb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u       ; 1 fin, matches the ref delay
Nfw1n fw1 fb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Rfw fw1 fw2 {10k*r_scale}                ; matches the ref delay
Cfw fw2 vss {2.6f*c_scale}               ; matches the ref delay
Nfckp fck fw2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u      ; 1 fin, sampler clock
Nfckn fck fw2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nfckbp fck_b fck vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u   ; 1 fin, sampler clock
Nfckbn fck_b fck vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u

* fb sampled by the delayed ref
Namgn fb rck_b am1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u     ; 1 fin, master input
Namgp fb rck am1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Namp am2 am1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u       ; 1 fin, master
Namn am2 am1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Namfpa amf_sp am2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; 1 fin, master keeper
Namfpb am1 rck_b amf_sp vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Namfnb am1 rck amf_sn vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Namfna amf_sn am2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nasgn am2 rck as1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u      ; 1 fin, slave input
Nasgp am2 rck_b as1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nasp fb_early as1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; 1 fin, slave
Nasn fb_early as1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nasfpa asf_sp fb_early vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, slave keeper
Nasfpb as1 rck asf_sp vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nasfnb as1 rck_b asf_sn vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nasfna asf_sn fb_early vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u

* ref sampled by the delayed fb
Nbmgn ref fck_b bm1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u    ; 1 fin, as the fb sampler
Nbmgp ref fck bm1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nbmp bm2 bm1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u       ; 1 fin, as the fb sampler
Nbmn bm2 bm1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nbmfpa bmf_sp bm2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; 1 fin, as the fb sampler
Nbmfpb bm1 fck_b bmf_sp vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nbmfnb bm1 fck bmf_sn vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nbmfna bmf_sn bm2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nbsgn bm2 fck bs1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u      ; 1 fin, as the fb sampler
Nbsgp bm2 fck_b bs1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nbsp ref_early bs1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, as the fb sampler
Nbsn ref_early bs1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nbsfpa bsf_sp ref_early vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, as the fb sampler
Nbsfpb bs1 fck bsf_sp vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nbsfnb bs1 fck_b bsf_sn vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nbsfna bsf_sn ref_early vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u

* window register on the falling ref edge
* Both samples are taken by then in every case inside the window, and win stays
* steady across the rising ref edge that the logic uses.
Ninpa in_b fb_early vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, both edges inside
Ninpb in_b ref_early vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ninnb in_s1 ref_early vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ninna in_b fb_early in_s1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nrefbp ref_b ref vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u   ; 1 fin, keeps ref loaded as fb
Nrefbn ref_b ref vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nrefip ref_i ref_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u ; 1 fin, register clock
Nrefin ref_i ref_b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nwmgn in_b ref_i wm1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u   ; 1 fin, master input
Nwmgp in_b ref_b wm1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nwmp wm2 wm1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u       ; 1 fin, master
Nwmn wm2 wm1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nwmfpa wmf_sp wm2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; 1 fin, master keeper
Nwmfpb wm1 ref_i wmf_sp vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nwmfnb wm1 ref_b wmf_sn vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nwmfna wmf_sn wm2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nwsgn wm2 ref_b ws1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u    ; 1 fin, slave input
Nwsgp wm2 ref_i ws1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nwsp ws2 ws1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u       ; 1 fin, slave
Nwsn ws2 ws1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nwsfpa wsf_sp ws2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; 1 fin, slave keeper
Nwsfpb ws1 ref_b wsf_sp vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nwsfnb ws1 ref_i wsf_sn vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nwsfna wsf_sn ws2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nenbp en_b en vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u      ; 1 fin, clears win
Nenbn en_b en vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Nwinpb win_s1 en_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u ; 2 fins, drives the logic input
Nwinpa win ws2 win_s1 vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nwinna win ws2 vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Nwinnb win en_b vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u

* wire loads
Cw_u1 u1 vss {0.15f*wire_scale}
Cw_u4 u4 vss {0.15f*wire_scale}
Cw_u2 u2 vss {0.15f*wire_scale}
Cw_u1_s1 u1_s1 vss {0.15f*wire_scale}
Cw_clr_b clr_b vss {0.3f*wire_scale}     ; spans both flip-flops
Cw_u2_s2 u2_s2 vss {0.15f*wire_scale}
Cw_u2_s1 u2_s1 vss {0.15f*wire_scale}
Cw_u3 u3 vss {0.15f*wire_scale}
Cw_u3_s2 u3_s2 vss {0.15f*wire_scale}
Cw_u3_s1 u3_s1 vss {0.15f*wire_scale}
Cw_u4_s1 u4_s1 vss {0.15f*wire_scale}
Cw_qu qu vss {0.15f*wire_scale}
Cw_qu_b qu_b vss {0.15f*wire_scale}
Cw_uq_s1 uq_s1 vss {0.15f*wire_scale}
Cw_uqb_s2 uqb_s2 vss {0.15f*wire_scale}
Cw_uqb_s1 uqb_s1 vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d4 d4 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d1_s1 d1_s1 vss {0.15f*wire_scale}
Cw_d2_s2 d2_s2 vss {0.15f*wire_scale}
Cw_d2_s1 d2_s1 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_d3_s2 d3_s2 vss {0.15f*wire_scale}
Cw_d3_s1 d3_s1 vss {0.15f*wire_scale}
Cw_d4_s1 d4_s1 vss {0.15f*wire_scale}
Cw_qd qd vss {0.15f*wire_scale}
Cw_qd_b qd_b vss {0.15f*wire_scale}
Cw_dq_s1 dq_s1 vss {0.15f*wire_scale}
Cw_dqb_s2 dqb_s2 vss {0.15f*wire_scale}
Cw_dqb_s1 dqb_s1 vss {0.15f*wire_scale}
Cw_ua ua vss {0.15f*wire_scale}
Cw_up up vss {0.3f*wire_scale}           ; runs to the pump
Cw_ut ut vss {0.15f*wire_scale}
Cw_up_b up_b vss {0.3f*wire_scale}       ; runs to the pump
Cw_da da vss {0.15f*wire_scale}
Cw_dn dn vss {0.3f*wire_scale}           ; runs to the pump
Cw_dt dt vss {0.15f*wire_scale}
Cw_dn_b dn_b vss {0.3f*wire_scale}       ; runs to the pump
Cw_both_b both_b vss {0.15f*wire_scale}
Cw_both_s1 both_s1 vss {0.15f*wire_scale}
Cw_clr clr vss {0.15f*wire_scale}
Cw_go go vss {0.15f*wire_scale}
Cw_clr_s1 clr_s1 vss {0.15f*wire_scale}
Cw_fb_b fb_b vss {0.15f*wire_scale}
Cw_arm_b arm_b vss {0.15f*wire_scale}
Cw_arm_s1 arm_s1 vss {0.15f*wire_scale}
Cw_go_b go_b vss {0.15f*wire_scale}
Cw_go_s1 go_s1 vss {0.15f*wire_scale}
Cw_gob_s1 gob_s1 vss {0.15f*wire_scale}
Cw_rw1 rw1 vss {0.15f*wire_scale}
Cw_rw2 rw2 vss {0.15f*wire_scale}
Cw_rck rck vss {0.15f*wire_scale}
Cw_rck_b rck_b vss {0.15f*wire_scale}
Cw_fw1 fw1 vss {0.15f*wire_scale}
Cw_fw2 fw2 vss {0.15f*wire_scale}
Cw_fck fck vss {0.15f*wire_scale}
Cw_fck_b fck_b vss {0.15f*wire_scale}
Cw_am1 am1 vss {0.15f*wire_scale}
Cw_am2 am2 vss {0.15f*wire_scale}
Cw_amf_sp amf_sp vss {0.15f*wire_scale}
Cw_amf_sn amf_sn vss {0.15f*wire_scale}
Cw_as1 as1 vss {0.15f*wire_scale}
Cw_fb_early fb_early vss {0.15f*wire_scale}
Cw_asf_sp asf_sp vss {0.15f*wire_scale}
Cw_asf_sn asf_sn vss {0.15f*wire_scale}
Cw_bm1 bm1 vss {0.15f*wire_scale}
Cw_bm2 bm2 vss {0.15f*wire_scale}
Cw_bmf_sp bmf_sp vss {0.15f*wire_scale}
Cw_bmf_sn bmf_sn vss {0.15f*wire_scale}
Cw_bs1 bs1 vss {0.15f*wire_scale}
Cw_ref_early ref_early vss {0.15f*wire_scale}
Cw_bsf_sp bsf_sp vss {0.15f*wire_scale}
Cw_bsf_sn bsf_sn vss {0.15f*wire_scale}
Cw_in_b in_b vss {0.15f*wire_scale}
Cw_in_s1 in_s1 vss {0.15f*wire_scale}
Cw_ref_b ref_b vss {0.15f*wire_scale}
Cw_ref_i ref_i vss {0.15f*wire_scale}
Cw_wm1 wm1 vss {0.15f*wire_scale}
Cw_wm2 wm2 vss {0.15f*wire_scale}
Cw_wmf_sp wmf_sp vss {0.15f*wire_scale}
Cw_wmf_sn wmf_sn vss {0.15f*wire_scale}
Cw_ws1 ws1 vss {0.15f*wire_scale}
Cw_ws2 ws2 vss {0.15f*wire_scale}
Cw_wsf_sp wsf_sp vss {0.15f*wire_scale}
Cw_wsf_sn wsf_sn vss {0.15f*wire_scale}
Cw_en_b en_b vss {0.15f*wire_scale}
Cw_win_s1 win_s1 vss {0.15f*wire_scale}
Cw_win win vss {0.15f*wire_scale}

* start state
* Without a guess the operating point can fail at ff -40 C, since every latch is
* bistable.
.nodeset v(qu)=0 v(qd)=0 v(in_s1)=0 v(win_s1)=0
* The keeper stacks of the window latches hold nodes between two off devices, which
* only leakage defines at -40 C, and Newton steps on them ran away at ss and tt. They
* are held at 0 V for the operating point of a transient run and released at its first
* time step, which also agrees with a start from 0 V.
.ic v(amf_sp)=0 v(amf_sn)=0 v(asf_sp)=0 v(asf_sn)=0 v(bmf_sp)=0 v(bmf_sn)=0
.ic v(bsf_sp)=0 v(bsf_sn)=0 v(wmf_sp)=0 v(wmf_sn)=0 v(wsf_sp)=0 v(wsf_sn)=0
.ends pll_pfd
