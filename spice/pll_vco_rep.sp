* ============================================================================
* pll_vco_rep.sp    Replica of the ring for the background slope count
* ============================================================================

.subckt pll_vco_rep vdd vss vbn vrep en band3 band2 band1 band0 out

* ----------------------------------------------------------------------------
* pmos gate replica
* ----------------------------------------------------------------------------
* 1/20 of a stage here against 1/50 in the ring, which gives the ring's own
* 6, 1 and 12 fins. The control share rounds 0.7 fin up to one fin in both,
* so the replica's rounding matches the ring's exactly.
Nrb vbp vbn vss vss nmos_slvt l=40n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=1.42u pdej=1.42u  ; 1/20 of a stage's bias device
Nrc vbp vrep vss vss nmos_slvt l=40n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; control share of the replica, rounded up to one fin as in the ring
Nrp vbp vbp vdd vdd pmos_lvt l=40n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=1.704u pdej=1.704u  ; 1/20 of a stage's pmos source

* ----------------------------------------------------------------------------
* Ring, the ring's stages at 1/2.5 of their fins and band capacitors
* ----------------------------------------------------------------------------
* No Rf and Cf of its own, because vbn is the ring's filtered node.
* stage 1
Nbias1 foot1 vbn vss vss nmos_slvt l=40n nfin=200 asej=2.38e-13 adej=2.38e-13 psej=28.4u pdej=28.4u  ; the ring's 500 fins over 2.5, same density on vbn
Nctrl1 foot1 vrep vss vss nmos_slvt l=40n nfin=18 asej=2.142e-14 adej=2.142e-14 psej=2.556u pdej=2.556u  ; the ring's 45 fins over 2.5, sets the replica's KVCO
Nhead1 head1 vbp vdd vdd pmos_lvt l=40n nfin=240 asej=2.856e-13 adej=2.856e-13 psej=34.08u pdej=34.08u  ; the ring's 600 fins over 2.5
Nn1 ring1 ring3 gate1 vss nmos_lvt l=20n nfin=128 asej=1.5232e-13 adej=1.5232e-13 psej=18.176u pdej=18.176u  ; the ring's 320 fins over 2.5
Nen1 gate1 en foot1 vss nmos_lvt l=20n nfin=256 asej=3.0464e-13 adej=3.0464e-13 psej=36.352u pdej=36.352u  ; en in series as in the ring, the same drop
Nhold1 ring1 en head1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; holds ring1 high while stopped, one fin as in the ring
Np1 ring1 ring3 head1 vdd pmos_lvt l=20n nfin=256 asej=3.0464e-13 adej=3.0464e-13 psej=36.352u pdej=36.352u  ; the ring's 640 fins over 2.5
Cband10 ring1 sw10 {5.6f*c_scale}  ; the ring's 14 fF over 2.5
Nsw10 sw10 band0 vss vss nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; the ring's switch over 2.5, same Ron times C
Cband11 ring1 sw11 {11.2f*c_scale}  ; the ring's 28 fF over 2.5
Nsw11 sw11 band1 vss vss nmos_lvt l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; the ring's switch over 2.5, same Ron times C
Cband12 ring1 sw12 {22.4f*c_scale}  ; the ring's 56 fF over 2.5
Nsw12 sw12 band2 vss vss nmos_lvt l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=4.544u pdej=4.544u  ; the ring's switch over 2.5, same Ron times C
Cband13 ring1 sw13 {44.8f*c_scale}  ; the ring's 112 fF over 2.5
Nsw13 sw13 band3 vss vss nmos_lvt l=20n nfin=64 asej=7.616e-14 adej=7.616e-14 psej=9.088u pdej=9.088u  ; the ring's switch over 2.5, same Ron times C

* stage 2
Nbias2 foot2 vbn vss vss nmos_slvt l=40n nfin=200 asej=2.38e-13 adej=2.38e-13 psej=28.4u pdej=28.4u  ; the ring's 500 fins over 2.5, same density on vbn
Nctrl2 foot2 vrep vss vss nmos_slvt l=40n nfin=18 asej=2.142e-14 adej=2.142e-14 psej=2.556u pdej=2.556u  ; the ring's 45 fins over 2.5, sets the replica's KVCO
Nhead2 head2 vbp vdd vdd pmos_lvt l=40n nfin=240 asej=2.856e-13 adej=2.856e-13 psej=34.08u pdej=34.08u  ; the ring's 600 fins over 2.5
Nn2 ring2 ring1 foot2 vss nmos_lvt l=20n nfin=128 asej=1.5232e-13 adej=1.5232e-13 psej=18.176u pdej=18.176u  ; the ring's 320 fins over 2.5
Np2 ring2 ring1 head2 vdd pmos_lvt l=20n nfin=256 asej=3.0464e-13 adej=3.0464e-13 psej=36.352u pdej=36.352u  ; the ring's 640 fins over 2.5
Cband20 ring2 sw20 {5.6f*c_scale}  ; the ring's 14 fF over 2.5
Nsw20 sw20 band0 vss vss nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; the ring's switch over 2.5, same Ron times C
Cband21 ring2 sw21 {11.2f*c_scale}  ; the ring's 28 fF over 2.5
Nsw21 sw21 band1 vss vss nmos_lvt l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; the ring's switch over 2.5, same Ron times C
Cband22 ring2 sw22 {22.4f*c_scale}  ; the ring's 56 fF over 2.5
Nsw22 sw22 band2 vss vss nmos_lvt l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=4.544u pdej=4.544u  ; the ring's switch over 2.5, same Ron times C
Cband23 ring2 sw23 {44.8f*c_scale}  ; the ring's 112 fF over 2.5
Nsw23 sw23 band3 vss vss nmos_lvt l=20n nfin=64 asej=7.616e-14 adej=7.616e-14 psej=9.088u pdej=9.088u  ; the ring's switch over 2.5, same Ron times C

* stage 3
Nbias3 foot3 vbn vss vss nmos_slvt l=40n nfin=200 asej=2.38e-13 adej=2.38e-13 psej=28.4u pdej=28.4u  ; the ring's 500 fins over 2.5, same density on vbn
Nctrl3 foot3 vrep vss vss nmos_slvt l=40n nfin=18 asej=2.142e-14 adej=2.142e-14 psej=2.556u pdej=2.556u  ; the ring's 45 fins over 2.5, sets the replica's KVCO
Nhead3 head3 vbp vdd vdd pmos_lvt l=40n nfin=240 asej=2.856e-13 adej=2.856e-13 psej=34.08u pdej=34.08u  ; the ring's 600 fins over 2.5
Nn3 ring3 ring2 foot3 vss nmos_lvt l=20n nfin=128 asej=1.5232e-13 adej=1.5232e-13 psej=18.176u pdej=18.176u  ; the ring's 320 fins over 2.5
Np3 ring3 ring2 head3 vdd pmos_lvt l=20n nfin=256 asej=3.0464e-13 adej=3.0464e-13 psej=36.352u pdej=36.352u  ; the ring's 640 fins over 2.5
Cband30 ring3 sw30 {5.6f*c_scale}  ; the ring's 14 fF over 2.5
Nsw30 sw30 band0 vss vss nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; the ring's switch over 2.5, same Ron times C
Cband31 ring3 sw31 {11.2f*c_scale}  ; the ring's 28 fF over 2.5
Nsw31 sw31 band1 vss vss nmos_lvt l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; the ring's switch over 2.5, same Ron times C
Cband32 ring3 sw32 {22.4f*c_scale}  ; the ring's 56 fF over 2.5
Nsw32 sw32 band2 vss vss nmos_lvt l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=4.544u pdej=4.544u  ; the ring's switch over 2.5, same Ron times C
Cband33 ring3 sw33 {44.8f*c_scale}  ; the ring's 112 fF over 2.5
Nsw33 sw33 band3 vss vss nmos_lvt l=20n nfin=64 asej=7.616e-14 adej=7.616e-14 psej=9.088u pdej=9.088u  ; the ring's switch over 2.5, same Ron times C

* output inverter
Noutn out ring3 vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u  ; the ring's 16 over 2.5 rounded down, drives the prescaler's first clock
Noutp out ring3 vdd vdd pmos_lvt l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=1.42u pdej=1.42u  ; the ring's 24 over 2.5, so ring3 sees the ring's share of load

* ----------------------------------------------------------------------------
* Wire loads, the ring's over 2.5 for its shorter runs
* ----------------------------------------------------------------------------
Cw_vbn vbn vss {0.4f*wire_scale}  ; runs to all three stages
Cw_vbp vbp vss {0.4f*wire_scale}  ; runs to all three stages
Cw_gate1 gate1 vss {0.2f*wire_scale}  ; across the en device
Cw_ring1 ring1 vss {0.6f*wire_scale}  ; spans the stage, its band and the next stage
Cw_foot1 foot1 vss {0.4f*wire_scale}  ; across the starving devices
Cw_head1 head1 vss {0.4f*wire_scale}  ; across the starving devices
Cw_ring2 ring2 vss {0.6f*wire_scale}  ; spans the stage, its band and the next stage
Cw_foot2 foot2 vss {0.4f*wire_scale}  ; across the starving devices
Cw_head2 head2 vss {0.4f*wire_scale}  ; across the starving devices
Cw_ring3 ring3 vss {0.6f*wire_scale}  ; spans the stage, its band and the next stage
Cw_foot3 foot3 vss {0.4f*wire_scale}  ; across the starving devices
Cw_head3 head3 vss {0.4f*wire_scale}  ; across the starving devices
Cw_sw10 sw10 vss {0.06f*wire_scale}
Cw_sw11 sw11 vss {0.06f*wire_scale}
Cw_sw12 sw12 vss {0.06f*wire_scale}
Cw_sw13 sw13 vss {0.06f*wire_scale}
Cw_sw20 sw20 vss {0.06f*wire_scale}
Cw_sw21 sw21 vss {0.06f*wire_scale}
Cw_sw22 sw22 vss {0.06f*wire_scale}
Cw_sw23 sw23 vss {0.06f*wire_scale}
Cw_sw30 sw30 vss {0.06f*wire_scale}
Cw_sw31 sw31 vss {0.06f*wire_scale}
Cw_sw32 sw32 vss {0.06f*wire_scale}
Cw_sw33 sw33 vss {0.06f*wire_scale}
Cw_out out vss {0.3f*wire_scale}  ; to the prescaler beside it
.ends pll_vco_rep
