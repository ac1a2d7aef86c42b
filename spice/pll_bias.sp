* ============================================================================
* pll_bias.sp    Beta-multiplier and supply-ratio current references
* ============================================================================

.subckt pll_bias vdd vss ib_amp ib_vco iu_pump
+ trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0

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
Nin2 og half tail vss nmos_lvt l=320n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=4.544u pdej=4.544u  ; 0.66 mV sigma, weak inversion keeps tail up at ss
Nld1 o1 o1 vdd vdd pmos_lvt l=640n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u    ; density of Nv so that o1 sits at og, low gm/I
Nld2 og o1 vdd vdd pmos_lvt l=640n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u    ; density of Nv so that o1 sits at og, low gm/I
Cc og vdd {1.5p*c_scale}         ; V-to-I loop, no overshoot at ff with the long pair on vr

* forced current and its copies
Nv vr og vdd vdd pmos_lvt l=960n nfin=48 asej=5.712e-14 adej=5.712e-14 psej=6.816u pdej=6.816u      ; 0.31 mV sigma in strong inversion, 0.44% of I0 at ff
Rv vr vss {34.2k*r_scale}       ; half(vdd)/Rv = 10 uA at tt, RZ type
Npump iu_pump og vdd vdd pmos_lvt l=960n nfin=48 asej=5.712e-14 adej=5.712e-14 psej=6.816u pdej=6.816u ; twin of Nv, 0.44% of I0 at ff

* ----------------------------------------------------------------------------
* Tracking DAC on ib_vco
* ----------------------------------------------------------------------------
* Nine bits of an eighth of a fin span 0.5 to 1.83 times the nominal current.
* The ring moves up to 0.68% for 1% of current near the bottom, so a quarter-fin
* step (eight bits over this span) reaches 0.5% of frequency there at ff, and
* seven bits reach 1%. At the nominal code (192) only whole 960 nm fins conduct,
* 48 as in the single twin of Nv that this replaces, so calibration sees the
* ring's bias unchanged.
* fixed share
Nvco    ib_vco og    vdd    vdd  pmos_lvt l=960n  nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; bottom of the range, half of nominal

* code inverters
Ntrkp8  tb8    trk8  vdd    vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkn8  tb8    trk8  vss    vss  nmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkp7  tb7    trk7  vdd    vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkn7  tb7    trk7  vss    vss  nmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkp6  tb6    trk6  vdd    vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkn6  tb6    trk6  vss    vss  nmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkp5  tb5    trk5  vdd    vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkn5  tb5    trk5  vss    vss  nmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkp4  tb4    trk4  vdd    vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkn4  tb4    trk4  vss    vss  nmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkp3  tb3    trk3  vdd    vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkn3  tb3    trk3  vss    vss  nmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkp2  tb2    trk2  vdd    vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkn2  tb2    trk2  vss    vss  nmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkp1  tb1    trk1  vdd    vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkn1  tb1    trk1  vss    vss  nmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkp0  tb0    trk0  vdd    vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkn0  tb0    trk0  vss    vss  nmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u

* eighth, quarter and half fin as stacks of single fins
Ntrk0a  t0a    og    vdd    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; eight in series give an eighth of a fin
Ntrk0b  t0b    og    t0a    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrk0c  t0c    og    t0b    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrk0d  t0d    og    t0c    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrk0e  t0e    og    t0d    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrk0f  t0f    og    t0e    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrk0g  t0g    og    t0f    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrk0h  d0     og    t0g    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrk1a  t1a    og    vdd    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; four in series give a quarter fin
Ntrk1b  t1b    og    t1a    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrk1c  t1c    og    t1b    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrk1d  d1     og    t1c    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrk2a  t2a    og    vdd    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; two in series give a half fin
Ntrk2b  d2     og    t2a    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u

* whole-fin bits
* The major carry (255 to 256) sets 32 fins against 31.875, about two LSB sigma.
Ntrk3   d3     og    vdd    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; 1 fin, 2.2 mV sigma, 3% of its current
Ntrk4   d4     og    vdd    vdd  pmos_lvt l=960n  nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Ntrk5   d5     og    vdd    vdd  pmos_lvt l=960n  nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u
Ntrk6   d6     og    vdd    vdd  pmos_lvt l=960n  nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u
Ntrk7   d7     og    vdd    vdd  pmos_lvt l=960n  nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u
Ntrk8   d8     og    vdd    vdd  pmos_lvt l=960n  nfin=32  asej=3.808e-14 adej=3.808e-14 psej=4.544u pdej=4.544u

* steering switches
Ntrks0  d0     tb0   ib_vco vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrks1  d1     tb1   ib_vco vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrks2  d2     tb2   ib_vco vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrks3  d3     tb3   ib_vco vdd  pmos_lvt l=20n   nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u
Ntrks4  d4     tb4   ib_vco vdd  pmos_lvt l=20n   nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u
Ntrks5  d5     tb5   ib_vco vdd  pmos_lvt l=20n   nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u
Ntrks6  d6     tb6   ib_vco vdd  pmos_lvt l=20n   nfin=32  asej=3.808e-14 adej=3.808e-14 psej=4.544u pdej=4.544u
Ntrks7  d7     tb7   ib_vco vdd  pmos_lvt l=20n   nfin=64  asej=7.616e-14 adej=7.616e-14 psej=9.088u pdej=9.088u  ; four fins a fin of current, so the nominal code matches the single twin of Nv within 0.04% at ss and 125 C
Ntrks8  d8     tb8   ib_vco vdd  pmos_lvt l=20n   nfin=128 asej=1.523e-13 adej=1.523e-13 psej=18.18u pdej=18.18u

* dump switches
* An idle bit runs into a twin of the ring's bias diode, so both switches of a
* bit see about the same drain voltage and the idle one leaks nothing into
* ib_vco at 125 C. Idle drains left floating leak 2% of ib_vco there.
Ntrkdio dump   dump  vss    vss  nmos_lvt l=40n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; as Ndio of the ring
Ntrkbld dump   og    vdd    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; one fin always on, so the dump node stays biased with every bit active
Ntrkd0  d0     trk0  dump   vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkd1  d1     trk1  dump   vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkd2  d2     trk2  dump   vdd  pmos_lvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrkd3  d3     trk3  dump   vdd  pmos_lvt l=20n   nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u
Ntrkd4  d4     trk4  dump   vdd  pmos_lvt l=20n   nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u
Ntrkd5  d5     trk5  dump   vdd  pmos_lvt l=20n   nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u
Ntrkd6  d6     trk6  dump   vdd  pmos_lvt l=20n   nfin=32  asej=3.808e-14 adej=3.808e-14 psej=4.544u pdej=4.544u
Ntrkd7  d7     trk7  dump   vdd  pmos_lvt l=20n   nfin=64  asej=7.616e-14 adej=7.616e-14 psej=9.088u pdej=9.088u
Ntrkd8  d8     trk8  dump   vdd  pmos_lvt l=20n   nfin=128 asej=1.523e-13 adej=1.523e-13 psej=18.18u pdej=18.18u

* starting guesses
* From all-zero node voltages the first Newton step can end in NaN at ff and
* -40 C, and every fallback then starts from it, so the DAC's drains start
* near ib_vco.
.nodeset v(d0)={0.6*vdd} v(d1)={0.6*vdd} v(d2)={0.6*vdd} v(d3)={0.6*vdd} v(d4)={0.6*vdd} v(d5)={0.6*vdd} v(d6)={0.6*vdd} v(d7)={0.6*vdd} v(d8)={0.6*vdd}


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
Cw_og og vss {0.15f*wire_scale}
Cw_vr vr vss {0.15f*wire_scale}
Cw_t0a t0a vss {0.15f*wire_scale}
Cw_t0b t0b vss {0.15f*wire_scale}
Cw_t0c t0c vss {0.15f*wire_scale}
Cw_t0d t0d vss {0.15f*wire_scale}
Cw_t0e t0e vss {0.15f*wire_scale}
Cw_t0f t0f vss {0.15f*wire_scale}
Cw_t0g t0g vss {0.15f*wire_scale}
Cw_t1a t1a vss {0.15f*wire_scale}
Cw_t1b t1b vss {0.15f*wire_scale}
Cw_t1c t1c vss {0.15f*wire_scale}
Cw_t2a t2a vss {0.15f*wire_scale}
Cw_d0 d0 vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_d4 d4 vss {0.15f*wire_scale}
Cw_d5 d5 vss {0.15f*wire_scale}
Cw_d6 d6 vss {0.15f*wire_scale}
Cw_d7 d7 vss {0.15f*wire_scale}
Cw_d8 d8 vss {0.15f*wire_scale}
Cw_dump dump vss {0.15f*wire_scale}
Cw_tb0 tb0 vss {0.15f*wire_scale}
Cw_tb1 tb1 vss {0.15f*wire_scale}
Cw_tb2 tb2 vss {0.15f*wire_scale}
Cw_tb3 tb3 vss {0.15f*wire_scale}
Cw_tb4 tb4 vss {0.15f*wire_scale}
Cw_tb5 tb5 vss {0.15f*wire_scale}
Cw_tb6 tb6 vss {0.15f*wire_scale}
Cw_tb7 tb7 vss {0.15f*wire_scale}
Cw_tb8 tb8 vss {0.15f*wire_scale}
Cw_trk8 trk8 vss {0.5f*wire_scale}
Cw_trk7 trk7 vss {0.5f*wire_scale}
Cw_trk6 trk6 vss {0.5f*wire_scale}
Cw_trk5 trk5 vss {0.5f*wire_scale}
Cw_trk4 trk4 vss {0.5f*wire_scale}
Cw_trk3 trk3 vss {0.5f*wire_scale}
Cw_trk2 trk2 vss {0.5f*wire_scale}
Cw_trk1 trk1 vss {0.5f*wire_scale}
Cw_trk0 trk0 vss {0.5f*wire_scale}
Cw_ib_amp ib_amp vss {1.0f*wire_scale}    ; routed to the pump
Cw_ib_vco ib_vco vss {1.0f*wire_scale}    ; routed to the ring
Cw_iu_pump iu_pump vss {1.0f*wire_scale}  ; routed to the pump
.ends pll_bias
