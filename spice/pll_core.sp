* ============================================================================
* pll_core.sp    Reference path, bias, detector, pump, filter and comparator
* ============================================================================
* Included by the decks above the leaf cells, never listed as a cell.

.subckt pll_core vdd vss ref_in fb vctrl ib_vco
+ code7 code6 code5 code4 code3 code2 code1 code0
+ trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0
+ tap_sel4 tap_sel3 tap_sel2 tap_sel1 tap_sel0 pfd_en pump_en force win above
+ rep_sel4 rep_sel3 rep_sel2 rep_sel1 rep_sel0 tap_r

* reference input buffer
Nref1p ref_b ref_in vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; sharpens the pad edge
Nref1n ref_b ref_in vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=0.426u pdej=0.426u
Nref2p ref ref_b vdd vdd pmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; drives the PFD input and wire
Nref2n ref ref_b vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u

* bias, tracking DAC and control window
Xbias vdd vss ib_amp ib_vco iu_pump vbp pll_bias
Xtrack vdd vss vbp ib_vco trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 pll_trkdac
Xtaps vdd vss tap_sel4 tap_sel3 tap_sel2 tap_sel1 tap_sel0 tap
+ rep_sel4 rep_sel3 rep_sel2 rep_sel1 rep_sel0 tap_r pll_taps

* detector, pump and filter
Xpfd vdd vss ref fb pfd_en up up_b dn dn_b win pll_pfd
Xpump vdd vss iu_pump ib_amp up up_b dn dn_b pump_en force tap
+ code7 code6 code5 code4 code3 code2 code1 code0 vctrl pll_pump
Xfilter vdd vss vctrl pll_filter

* tracking comparator, vctrl against the selected tap
Xcomp vdd vss ref vctrl tap above pll_comp

* wire loads
Cw_ref_b ref_b vss {0.15f*wire_scale}
Cw_ref ref vss {0.5f*wire_scale}        ; pad buffer to PFD
Cw_ib_amp ib_amp vss {1f*wire_scale}    ; bias routed to the pump
Cw_ib_vco ib_vco vss {1f*wire_scale}    ; bias routed to the ring
Cw_iu_pump iu_pump vss {1f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}      ; bias beside the DAC
Cw_tap tap vss {0.5f*wire_scale}
Cw_up up vss {0.3f*wire_scale}          ; PFD beside the pump
Cw_up_b up_b vss {0.3f*wire_scale}
Cw_dn dn vss {0.3f*wire_scale}
Cw_dn_b dn_b vss {0.3f*wire_scale}
Cw_fb fb vss {0.5f*wire_scale}          ; retimed divider output to the PFD
Cw_ref_comp ref vss {0.3f*wire_scale}   ; reference branch to the comparator
Cw_vctrl_comp vctrl vss {0.3f*wire_scale} ; filter node to the comparator beside it
Cw_tap_comp tap vss {0.3f*wire_scale}   ; mux output to the comparator
Cw_tap_r tap_r vss {0.5f*wire_scale}     ; tap r out of the core towards the replica
.ends pll_core
