* ============================================================================
* pll_trkdac.sp    Tracking DAC on the ring's bias current
* ============================================================================

.subckt pll_trkdac vdd vss vbp ib_vco trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0

* ----------------------------------------------------------------------------
* Current sources
* ----------------------------------------------------------------------------
* Ten bits of an eighth of a fin on top of the 24 fins of Nvco in pll_bias
* span 0.5 to 3.16 times the nominal current, because at ss, 0.665 V and
* 125 C the ring follows its current only as about I^0.25 at stored tap 24,
* where the drift square needs +24% with a fifth to spare. The top code gives
* +30% there (oscillator bench). The ring moves up to 0.68% for 1% of
* current near the bottom, so the eighth-fin step stays under 0.35% of
* frequency at every corner. At the nominal code (192) only whole 960 nm fins conduct, 48 with
* Nvco, so calibration sees the ring's bias unchanged.
* fractional bits
Ntrk0   d0     vbp   vdd    vdd  pmos_lvt l=7.68u nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; eight unit lengths give an eighth of a fin
Ntrk1   d1     vbp   vdd    vdd  pmos_lvt l=3.84u nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; four unit lengths give a quarter fin
Ntrk2   d2     vbp   vdd    vdd  pmos_lvt l=1.92u nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; two unit lengths give a half fin

* whole-fin bits
* The carries 255 to 256 and 511 to 512 set 32 and 64 fins against 31.875
* and 63.875, about two and three LSB sigma.
Ntrk3   d3     vbp   vdd    vdd  pmos_lvt l=960n  nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; 1 fin, 2.2 mV sigma, 3% of its current
Ntrk4   d4     vbp   vdd    vdd  pmos_lvt l=960n  nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u
Ntrk5   d5     vbp   vdd    vdd  pmos_lvt l=960n  nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u
Ntrk6   d6     vbp   vdd    vdd  pmos_lvt l=960n  nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u
Ntrk7   d7     vbp   vdd    vdd  pmos_lvt l=960n  nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u
Ntrk8   d8     vbp   vdd    vdd  pmos_lvt l=960n  nfin=32  asej=3.808e-14 adej=3.808e-14 psej=4.544u pdej=4.544u
Ntrk9   d9     vbp   vdd    vdd  pmos_lvt l=960n  nfin=64  asej=7.616e-14 adej=7.616e-14 psej=9.088u pdej=9.088u

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* The switches are slvt, because ib_vco sits 0.25 to 0.45 V up and leaves an
* active switch as little as 0.22 V of gate drive (ss, 0.665 V, code 1023).
* The two bits that are on at the nominal code get the widest switches, so
* that their drop moves the nominal current by under 0.04%. An idle bit's
* drain rises to vdd, and its switch, with the gate 0.25 V or more below
* ib_vco, leaks under 0.2% of ib_vco at 125 C with all ten idle (code 0), so
* idle bits need no dump.
Ntrks0  d0     trk0  ib_vco vss  nmos_slvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; one fin, its drop is a small share of an LSB
Ntrks1  d1     trk1  ib_vco vss  nmos_slvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrks2  d2     trk2  ib_vco vss  nmos_slvt l=20n   nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u
Ntrks3  d3     trk3  ib_vco vss  nmos_slvt l=20n   nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; four fins a fin of current
Ntrks4  d4     trk4  ib_vco vss  nmos_slvt l=20n   nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u
Ntrks5  d5     trk5  ib_vco vss  nmos_slvt l=20n   nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u
Ntrks6  d6     trk6  ib_vco vss  nmos_slvt l=20n   nfin=192 asej=2.285e-13 adej=2.285e-13 psej=27.26u pdej=27.26u  ; 24 fins a fin of current
Ntrks7  d7     trk7  ib_vco vss  nmos_slvt l=20n   nfin=384 asej=4.57e-13 adej=4.57e-13 psej=54.53u pdej=54.53u
Ntrks8  d8     trk8  ib_vco vss  nmos_slvt l=20n   nfin=256 asej=3.046e-13 adej=3.046e-13 psej=36.35u pdej=36.35u  ; eight fins a fin of current, keeps the carries monotone at ss
Ntrks9  d9     trk9  ib_vco vss  nmos_slvt l=20n   nfin=512 asej=6.093e-13 adej=6.093e-13 psej=72.7u pdej=72.7u

* starting guesses
* From all-zero node voltages the first Newton step can end in NaN at ff and
* -40 C, and every fallback then starts from it, so the drains start between
* ib_vco and vdd.
.nodeset v(d0)={0.6*vdd} v(d1)={0.6*vdd} v(d2)={0.6*vdd} v(d3)={0.6*vdd} v(d4)={0.6*vdd} v(d5)={0.6*vdd} v(d6)={0.6*vdd} v(d7)={0.6*vdd} v(d8)={0.6*vdd} v(d9)={0.6*vdd}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_d0 d0 vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_d4 d4 vss {0.15f*wire_scale}
Cw_d5 d5 vss {0.15f*wire_scale}
Cw_d6 d6 vss {0.15f*wire_scale}
Cw_d7 d7 vss {0.15f*wire_scale}
Cw_d8 d8 vss {0.15f*wire_scale}
Cw_d9 d9 vss {0.15f*wire_scale}
Cw_trk9 trk9 vss {0.5f*wire_scale}
Cw_trk8 trk8 vss {0.5f*wire_scale}
Cw_trk7 trk7 vss {0.5f*wire_scale}
Cw_trk6 trk6 vss {0.5f*wire_scale}
Cw_trk5 trk5 vss {0.5f*wire_scale}
Cw_trk4 trk4 vss {0.5f*wire_scale}
Cw_trk3 trk3 vss {0.5f*wire_scale}
Cw_trk2 trk2 vss {0.5f*wire_scale}
Cw_trk1 trk1 vss {0.5f*wire_scale}
Cw_trk0 trk0 vss {0.5f*wire_scale}
.ends pll_trkdac
