* ============================================================================
* pll_vco.sp    Three-stage current-starved ring with switched bands
* ============================================================================

.subckt pll_vco vdd vss ib_vco vctrl en band3 band2 band1 band0 out vbn

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Ndio ib_vco ib_vco vss vss nmos_slvt l=40n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; slvt at half the former density, 0.45 V at the DAC's top code (ss, 0.665 V, 125 C)
* low-pass on the mirrored bias
Rf ib_vco vbn {500k*r_scale}  ; with Cf, corner near 64 kHz (88 kHz at ff)
Cf vbn vss {5p*c_scale}

* pmos gate replica
Nrb vbp vbn vss vss nmos_slvt l=40n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=1.42u pdej=1.42u  ; 1/50 of a stage's bias device
Nrc vbp vctrl vss vss nmos_slvt l=40n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; control share of the replica, rounded up to one fin
Nrp vbp vbp vdd vdd pmos_lvt l=40n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=1.704u pdej=1.704u  ; 1/50 of a stage's pmos source

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* stage 1
Nbias1 foot1 vbn vss vss nmos_slvt l=40n nfin=500 asej=5.95e-13 adej=5.95e-13 psej=71u pdej=71u  ; 2x Lmin for flicker, 250x the diode, saturated on a low foot
Nctrl1 foot1 vctrl vss vss nmos_slvt l=40n nfin=45 asej=5.355e-14 adej=5.355e-14 psej=6.39u pdej=6.39u  ; slvt stays on across the window, sets KVCO
Nhead1 head1 vbp vdd vdd pmos_lvt l=40n nfin=600 asej=7.14e-13 adej=7.14e-13 psej=85.2u pdej=85.2u  ; 2x Lmin, twice the nmos fins for equal current
Nn1 ring1 ring3 gate1 vss nmos_lvt l=20n nfin=320 asej=3.808e-13 adej=3.808e-13 psej=45.44u pdej=45.44u  ; Lmin for speed, stronger than the starving pair
Nen1 gate1 en foot1 vss nmos_lvt l=20n nfin=640 asej=7.616e-13 adej=7.616e-13 psej=90.88u pdej=90.88u  ; en in series, wide for a small drop
Nhold1 ring1 en head1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; holds ring1 high while stopped
Np1 ring1 ring3 head1 vdd pmos_lvt l=20n nfin=640 asej=7.616e-13 adej=7.616e-13 psej=90.88u pdej=90.88u  ; Lmin for speed, stronger than the starving pair
Cband10 ring1 sw10 {14f*c_scale}
Nsw10 sw10 band0 vss vss nmos_lvt l=20n nfin=20 asej=2.38e-14 adej=2.38e-14 psej=2.84u pdej=2.84u  ; Ron well under the capacitor's reactance
Cband11 ring1 sw11 {28f*c_scale}
Nsw11 sw11 band1 vss vss nmos_lvt l=20n nfin=40 asej=4.76e-14 adej=4.76e-14 psej=5.68u pdej=5.68u  ; Ron well under the capacitor's reactance
Cband12 ring1 sw12 {56f*c_scale}
Nsw12 sw12 band2 vss vss nmos_lvt l=20n nfin=80 asej=9.52e-14 adej=9.52e-14 psej=11.36u pdej=11.36u  ; Ron well under the capacitor's reactance
Cband13 ring1 sw13 {112f*c_scale}
Nsw13 sw13 band3 vss vss nmos_lvt l=20n nfin=160 asej=1.904e-13 adej=1.904e-13 psej=22.72u pdej=22.72u  ; Ron well under the capacitor's reactance

* stage 2
Nbias2 foot2 vbn vss vss nmos_slvt l=40n nfin=500 asej=5.95e-13 adej=5.95e-13 psej=71u pdej=71u  ; 2x Lmin for flicker, 250x the diode, saturated on a low foot
Nctrl2 foot2 vctrl vss vss nmos_slvt l=40n nfin=45 asej=5.355e-14 adej=5.355e-14 psej=6.39u pdej=6.39u  ; slvt stays on across the window, sets KVCO
Nhead2 head2 vbp vdd vdd pmos_lvt l=40n nfin=600 asej=7.14e-13 adej=7.14e-13 psej=85.2u pdej=85.2u  ; 2x Lmin, twice the nmos fins for equal current
Nn2 ring2 ring1 foot2 vss nmos_lvt l=20n nfin=320 asej=3.808e-13 adej=3.808e-13 psej=45.44u pdej=45.44u  ; Lmin for speed, stronger than the starving pair
Np2 ring2 ring1 head2 vdd pmos_lvt l=20n nfin=640 asej=7.616e-13 adej=7.616e-13 psej=90.88u pdej=90.88u  ; Lmin for speed, stronger than the starving pair
Cband20 ring2 sw20 {14f*c_scale}
Nsw20 sw20 band0 vss vss nmos_lvt l=20n nfin=20 asej=2.38e-14 adej=2.38e-14 psej=2.84u pdej=2.84u  ; Ron well under the capacitor's reactance
Cband21 ring2 sw21 {28f*c_scale}
Nsw21 sw21 band1 vss vss nmos_lvt l=20n nfin=40 asej=4.76e-14 adej=4.76e-14 psej=5.68u pdej=5.68u  ; Ron well under the capacitor's reactance
Cband22 ring2 sw22 {56f*c_scale}
Nsw22 sw22 band2 vss vss nmos_lvt l=20n nfin=80 asej=9.52e-14 adej=9.52e-14 psej=11.36u pdej=11.36u  ; Ron well under the capacitor's reactance
Cband23 ring2 sw23 {112f*c_scale}
Nsw23 sw23 band3 vss vss nmos_lvt l=20n nfin=160 asej=1.904e-13 adej=1.904e-13 psej=22.72u pdej=22.72u  ; Ron well under the capacitor's reactance

* stage 3
Nbias3 foot3 vbn vss vss nmos_slvt l=40n nfin=500 asej=5.95e-13 adej=5.95e-13 psej=71u pdej=71u  ; 2x Lmin for flicker, 250x the diode, saturated on a low foot
Nctrl3 foot3 vctrl vss vss nmos_slvt l=40n nfin=45 asej=5.355e-14 adej=5.355e-14 psej=6.39u pdej=6.39u  ; slvt stays on across the window, sets KVCO
Nhead3 head3 vbp vdd vdd pmos_lvt l=40n nfin=600 asej=7.14e-13 adej=7.14e-13 psej=85.2u pdej=85.2u  ; 2x Lmin, twice the nmos fins for equal current
Nn3 ring3 ring2 foot3 vss nmos_lvt l=20n nfin=320 asej=3.808e-13 adej=3.808e-13 psej=45.44u pdej=45.44u  ; Lmin for speed, stronger than the starving pair
Np3 ring3 ring2 head3 vdd pmos_lvt l=20n nfin=640 asej=7.616e-13 adej=7.616e-13 psej=90.88u pdej=90.88u  ; Lmin for speed, stronger than the starving pair
Cband30 ring3 sw30 {14f*c_scale}
Nsw30 sw30 band0 vss vss nmos_lvt l=20n nfin=20 asej=2.38e-14 adej=2.38e-14 psej=2.84u pdej=2.84u  ; Ron well under the capacitor's reactance
Cband31 ring3 sw31 {28f*c_scale}
Nsw31 sw31 band1 vss vss nmos_lvt l=20n nfin=40 asej=4.76e-14 adej=4.76e-14 psej=5.68u pdej=5.68u  ; Ron well under the capacitor's reactance
Cband32 ring3 sw32 {56f*c_scale}
Nsw32 sw32 band2 vss vss nmos_lvt l=20n nfin=80 asej=9.52e-14 adej=9.52e-14 psej=11.36u pdej=11.36u  ; Ron well under the capacitor's reactance
Cband33 ring3 sw33 {112f*c_scale}
Nsw33 sw33 band3 vss vss nmos_lvt l=20n nfin=160 asej=1.904e-13 adej=1.904e-13 psej=22.72u pdej=22.72u  ; Ron well under the capacitor's reactance

* output inverter
Noutn out ring3 vss vss nmos_lvt l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; full swing into buffer and divider
Noutp out ring3 vdd vdd pmos_lvt l=20n nfin=24 asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; full swing into buffer and divider

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_vbn vbn vss {1.0f*wire_scale}  ; runs to all three stages
Cw_vbp vbp vss {1.0f*wire_scale}  ; runs to all three stages
Cw_gate1 gate1 vss {0.5f*wire_scale}  ; across the en device
Cw_ring1 ring1 vss {1.5f*wire_scale}  ; spans the stage, its band and the next stage
Cw_foot1 foot1 vss {1.0f*wire_scale}  ; across the starving devices
Cw_head1 head1 vss {1.0f*wire_scale}  ; across the starving devices
Cw_ring2 ring2 vss {1.5f*wire_scale}  ; spans the stage, its band and the next stage
Cw_foot2 foot2 vss {1.0f*wire_scale}  ; across the starving devices
Cw_head2 head2 vss {1.0f*wire_scale}  ; across the starving devices
Cw_ring3 ring3 vss {1.5f*wire_scale}  ; spans the stage, its band and the next stage
Cw_foot3 foot3 vss {1.0f*wire_scale}  ; across the starving devices
Cw_head3 head3 vss {1.0f*wire_scale}  ; across the starving devices
Cw_sw10 sw10 vss {0.15f*wire_scale}
Cw_sw11 sw11 vss {0.15f*wire_scale}
Cw_sw12 sw12 vss {0.15f*wire_scale}
Cw_sw13 sw13 vss {0.15f*wire_scale}
Cw_sw20 sw20 vss {0.15f*wire_scale}
Cw_sw21 sw21 vss {0.15f*wire_scale}
Cw_sw22 sw22 vss {0.15f*wire_scale}
Cw_sw23 sw23 vss {0.15f*wire_scale}
Cw_sw30 sw30 vss {0.15f*wire_scale}
Cw_sw31 sw31 vss {0.15f*wire_scale}
Cw_sw32 sw32 vss {0.15f*wire_scale}
Cw_sw33 sw33 vss {0.15f*wire_scale}
Cw_out out vss {1.0f*wire_scale}  ; to buffer and divider
.ends pll_vco
