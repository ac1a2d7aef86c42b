* ============================================================================
* pll_filter.sp    Second-order passive loop filter
* ============================================================================

.subckt pll_filter vdd vss vctrl
* zero branch
Rz vctrl zmid {9.9k*r_scale}      ; sets the zero with CZ at the crossover over 4
Cz zmid vss {6.8p*c_scale}        ; CZ/CP = 15 puts the crossover at the phase peak

* ripple pole
Cp vctrl vss {0.45p*c_scale}      ; pole at 16 times the zero

* wire loads
Cw_vctrl vctrl vss {1.0f*wire_scale}  ; long net from pump to filter to the ring
Cw_zmid zmid vss {0.15f*wire_scale}
.ends pll_filter
