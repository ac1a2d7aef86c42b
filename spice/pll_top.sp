* ============================================================================
* pll_top.sp    Analog top of the PLL
* ============================================================================
* Included by the decks above the leaf cells, never listed as a cell.

.subckt pll_top vdd vss ref_in clk_out
+ band3 band2 band1 band0 code7 code6 code5 code4 code3 code2 code1 code0
+ trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0
+ tap_sel4 tap_sel3 tap_sel2 tap_sel1 tap_sel0 p3 p2 p1 p0
+ vco_en div_en pfd_en pump_en force win fb above
+ rep_sel4 rep_sel3 rep_sel2 rep_sel1 rep_sel0 rep_out

Xcore vdd vss ref_in fb vctrl ib_vco code7 code6 code5 code4 code3 code2 code1 code0
+ trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0
+ tap_sel4 tap_sel3 tap_sel2 tap_sel1 tap_sel0 pfd_en pump_en force win above
+ rep_sel4 rep_sel3 rep_sel2 rep_sel1 rep_sel0 tap_r pll_core
Xvco vdd vss ib_vco vctrl vco_en band3 band2 band1 band0 vco_out vbn pll_vco
Xdivider vdd vss vco_out div_en p3 p2 p1 p0 fb pll_divider
Xbuffer vdd vss vco_out clk_out pll_buffer

* replica on the ring's filtered bias, counted through its prescaler
Xrep vdd vss vbn tap_r vco_en band3 band2 band1 band0 rep_clk pll_vco_rep
Xprescale vdd vss rep_clk vco_en rep_out pll_prescale

* wire loads
Cw_vco_out vco_out vss {0.5f*wire_scale} ; ring to buffer and first divider cell
Cw_vbn vbn vss {1f*wire_scale}          ; ring's filter node to the replica beside it
Cw_tap_r tap_r vss {0.5f*wire_scale}      ; core to the replica's control gates
Cw_vco_en_rep vco_en vss {0.5f*wire_scale} ; enable branch to the replica and prescaler
.ends pll_top
