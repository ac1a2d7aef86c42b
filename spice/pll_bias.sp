* ============================================================================
* pll_bias.sp    Beta-multiplier and supply-ratio current references
* ============================================================================

.subckt pll_bias vdd vss ib_amp ib_vco iu_pump vbp

* ----------------------------------------------------------------------------
* Beta-multiplier
* ----------------------------------------------------------------------------
Npa bn bp vdd vdd pmos_lvt l=80n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; 4x Lmin for mirror matching
Npb bp bp vdd vdd pmos_lvt l=80n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; 4x Lmin for mirror matching
Nna bn bn vss vss nmos_lvt l=80n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; unit device, weak inversion at 10 uA
Nnb bp bn nr vss nmos_lvt l=80n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u ; K = 8 against the unit device
Rb nr vss {11.5k*r_scale}       ; 10 uA at tt

* start-up
Nsu_p su vss vdd vdd pmos_rvt l=400n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; long and weak pull-up
Nsu_n su bn vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u     ; overpowers the pull-up once bn is up
Nsu bp su bn vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u          ; injects into the diode until bn rises

* amplifier bias copy
Namp ib_amp bp vdd vdd pmos_lvt l=80n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u ; 4x Lmin, 10 uA sourced

* ----------------------------------------------------------------------------
* Supply-ratio V-to-I
* ----------------------------------------------------------------------------
* supply fraction
Rd1 vdd half {150k*r_scale}      ; RZ type, 2.3 uA
Rd2 half vss {150k*r_scale}

* amplifier
Ntail tail bn vss vss nmos_lvt l=80n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; 10 uA tail from the beta-multiplier
Nin1 o1 vr tail vss nmos_lvt l=320n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=4.544u pdej=4.544u   ; 0.66 mV sigma, weak inversion keeps tail up at ss
Nin2 vbp half tail vss nmos_lvt l=320n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=4.544u pdej=4.544u  ; 0.66 mV sigma, weak inversion keeps tail up at ss
Nld1 o1 o1 vdd vdd pmos_lvt l=640n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u    ; density of Nv so that o1 sits at vbp, low gm/I
Nld2 vbp o1 vdd vdd pmos_lvt l=640n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u    ; density of Nv so that o1 sits at vbp, low gm/I
Cc vbp vdd {1.5p*c_scale}         ; V-to-I loop, no overshoot at ff with the long pair on vr

* forced current and its copies
Nv vr vbp vdd vdd pmos_lvt l=960n nfin=48 asej=5.712e-14 adej=5.712e-14 psej=6.816u pdej=6.816u      ; 0.31 mV sigma in strong inversion, 0.44% of I0 at ff
Rv vr vss {34.2k*r_scale}       ; half(vdd)/Rv = 10 uA at tt, RZ type
Npump iu_pump vbp vdd vdd pmos_lvt l=960n nfin=48 asej=5.712e-14 adej=5.712e-14 psej=6.816u pdej=6.816u ; twin of Nv, 0.44% of I0 at ff
Nvco ib_vco vbp vdd vdd pmos_lvt l=960n nfin=24 asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u   ; fixed share of the ring's bias, half of nominal, pll_trkdac adds the rest

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_bp bp vss {0.15f*wire_scale}
Cw_bn bn vss {0.15f*wire_scale}
Cw_nr nr vss {0.15f*wire_scale}
Cw_su su vss {0.15f*wire_scale}
Cw_half half vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_o1 o1 vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_vr vr vss {0.15f*wire_scale}
Cw_ib_amp ib_amp vss {1.0f*wire_scale}    ; routed to the pump
Cw_ib_vco ib_vco vss {1.0f*wire_scale}    ; routed to the ring
Cw_iu_pump iu_pump vss {1.0f*wire_scale}  ; routed to the pump
.ends pll_bias
