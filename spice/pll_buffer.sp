* ============================================================================
* pll_buffer.sp    Two-inverter clock buffer into the output load
* ============================================================================

.subckt pll_buffer vdd vss in out
Nn1 mid in vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u       ; about 1.5 fF on the ring output
Np1 mid in vdd vdd pmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u       ; about 1.5 fF on the ring output
Nn2 out mid vss vss nmos_lvt l=20n nfin=20 asej=2.38e-14 adej=2.38e-14 psej=2.84u pdej=2.84u       ; fanout near 3 into 20 fF
Np2 out mid vdd vdd pmos_lvt l=20n nfin=28 asej=3.332e-14 adej=3.332e-14 psej=3.976u pdej=3.976u   ; fanout near 3 into 20 fF

* wire loads
Cw_mid mid vss {0.15f*wire_scale}
Cw_out out vss {1.0f*wire_scale}  ; to the output pin
.ends pll_buffer
