* ============================================================================
* pll_comp.sp    Auto-zeroed clocked comparator with output latch
* ============================================================================

.subckt pll_comp vdd vss clk inp inn out

* Offsets are stored on capacitors, not made small by area. An input pair
* that met 1 mV three sigma by area alone would need over 10,000 fins at
* minimum length a device, about 0.5 pF of gate on vctrl, which is more than
* CP. Here vctrl sees a 30 fF capacitor that swings by the input difference
* alone, and the amplifier never sees the input's common mode, so one NMOS
* pair serves the whole window at every corner. A pair of either type on the
* pins would not: at ff a PMOS pair runs out of headroom above about 0.5 V,
* and an NMOS pair below about 0.25 V.
*
* While clk is low the first stage is tied input to output, both input
* capacitors sit on inn and the latch inputs are held at vdd, so both stages'
* offsets are stored on the coupling capacitors. After the rising edge the
* ties open first, so that their charge is stored too, then the latch input
* resets, then the inp capacitor moves to inp, and the latch fires once both
* stages have settled. The output latch holds the decision for the cycle.
*
* The latch's firing pulls la and lb down by about 0.1 V, which loads the
* second stage while it holds the stored offset and returns a few percent of
* that offset. The stages' pairs are long for that reason, not for their own
* offset.

* ----------------------------------------------------------------------------
* Clock phases
* ----------------------------------------------------------------------------
* The resets open 0.25 ns after the ties and the latch fires 0.6 ns after
* the edge at tt (0.39 and 0.95 ns at ss).
Nck1_p     ck1b   clk    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; two gates of load on clk
Nck1_n     ck1b   clk    vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; two gates of load on clk
Nck2_p     ck1    ck1b   vdd    vdd  pmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; drives the input ties
Nck2_n     ck1    ck1b   vss    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; drives the input ties
Nck3_p     cd1    ck1    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; slow stage
Nck3_n     cd1    ck1    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; slow stage
Cd1        cd1    vss    {8f*c_scale}                                                                                  ; ties settle into C2 first
Nck4_p     cd2    cd1    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; slow stage
Nck4_n     cd2    cd1    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; slow stage
Cd2        cd2    vss    {8f*c_scale}                                                                                  ; ties settle into C2 first
Nck5_p     ck2b   cd2    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; squares the slow edge
Nck5_n     ck2b   cd2    vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; squares the slow edge
Nck6_p     ck2    ck2b   vdd    vdd  pmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; drives the latch input resets
Nck6_n     ck2    ck2b   vss    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; drives the latch input resets
Nck7_p     ck3b   ck2    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; input switches follow the resets
Nck7_n     ck3b   ck2    vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; input switches follow the resets
Nck8_p     ck3    ck3b   vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; drives the inp switches
Nck8_n     ck3    ck3b   vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; drives the inp switches
Nck9_p     cd3    ck3    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; slow stage
Nck9_n     cd3    ck3    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; slow stage
Cd3        cd3    vss    {12f*c_scale}                                                                                 ; two stage time constants
Nck10_p    cd4    cd3    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; slow stage
Nck10_n    cd4    cd3    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; slow stage
Cd4        cd4    vss    {12f*c_scale}                                                                                 ; two stage time constants
Nck11_p    ckl_b  cd4    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; squares the slow edge
Nck11_n    ckl_b  cd4    vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; squares the slow edge
Nck12_p    ckl    ckl_b  vdd    vdd  pmos_lvt  l=20n nfin=6   asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u  ; drives the latch tail and resets
Nck12_n    ckl    ckl_b  vss    vss  nmos_lvt  l=20n nfin=6   asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u  ; drives the latch tail and resets

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* Each stage's gain is its load over Rbias, so r_scale drops out of it.
Rbias      vdd    nb     {40k*r_scale}                                                                                 ; about 10 uA into the diode
Nbd        nb     nb     vss    vss  nmos_lvt  l=80n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; bias diode

* ----------------------------------------------------------------------------
* Input sampling
* ----------------------------------------------------------------------------
* The inn side carries dummies of the inp switches, so that their charge
* reaches both input capacitors alike. Cinn holds inn against that charge,
* since the tap mux behind it is 80 to 100 kohm.
Nsn_n      ba     ck2b   inn    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; to inn while zeroing, 1 fin for little charge
Nsn_p      ba     ck2    inn    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; to inn while zeroing, 1 fin for little charge
Nsp_n      ba     ck3    inp    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; to inp while comparing, 1 fin for little charge
Nsp_p      ba     ck3b   inp    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; to inp while comparing, 1 fin for little charge
C1a        ba     g1a    {30f*c_scale}                                                                                 ; input capacitor, well above the gate and tie load
Nsdn_n     bb     ck2b   inn    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; dummy of the inn switch
Nsdn_p     bb     ck2    inn    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; dummy of the inn switch
Nsdp_n     bb     ck3    inn    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; dummy of the inp switch
Nsdp_p     bb     ck3b   inn    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; dummy of the inp switch
C1b        bb     g1b    {30f*c_scale}                                                                                 ; input capacitor, well above the gate and tie load
Cinn       inn    vss    {200f*c_scale}                                                                                ; holds inn, 20 ns with the mux

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
Nt1        t1     nb     vss    vss  nmos_lvt  l=80n nfin=12  asej=1.428e-14 adej=1.428e-14 psej=1.704u pdej=1.704u  ; 14 uA tail, 1.5 times the diode
N1a        d1a    g1a    t1     vss  nmos_slvt l=80n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; offset stored, long so that the stored step stays small
N1b        d1b    g1b    t1     vss  nmos_slvt l=80n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; offset stored, long so that the stored step stays small
R1a        vdd    d1a    {36k*r_scale}                                                                                 ; gain 6.4 at tt, 0.25 V drop
R1b        vdd    d1b    {36k*r_scale}                                                                                 ; gain 6.4 at tt, 0.25 V drop
Nza_n      g1a    ck1b   d1a    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; input tie while zeroing
Nza_p      g1a    ck1    d1a    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; input tie while zeroing
Nzb_n      g1b    ck1b   d1b    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; input tie while zeroing
Nzb_p      g1b    ck1    d1b    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; input tie while zeroing

* ----------------------------------------------------------------------------
* Second stage and coupling
* ----------------------------------------------------------------------------
Nt2        t2     nb     vss    vss  nmos_lvt  l=80n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; 28 uA tail, three times the diode
N2a        d2a    d1a    t2     vss  nmos_slvt l=80n nfin=32  asej=3.808e-14 adej=3.808e-14 psej=4.544u pdej=4.544u  ; offset stored, long so that the stored step stays small
N2b        d2b    d1b    t2     vss  nmos_slvt l=80n nfin=32  asej=3.808e-14 adej=3.808e-14 psej=4.544u pdej=4.544u  ; offset stored, long so that the stored step stays small
R2a        vdd    d2a    {18k*r_scale}                                                                                 ; gain 6.4 at tt, 0.45 ns into C2 while zeroing
R2b        vdd    d2b    {18k*r_scale}                                                                                 ; gain 6.4 at tt, 0.45 ns into C2 while zeroing
C2a        d2a    la     {25f*c_scale}                                                                                 ; stores both stages' offset
C2b        d2b    lb     {25f*c_scale}                                                                                 ; stores both stages' offset
Nra        la     ck2    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; latch input to vdd while zeroing
Nrb        lb     ck2    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=0.142u pdej=0.142u  ; latch input to vdd while zeroing

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
Nlt        lt     ckl    vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; 2 fins, so the pair integrates before the cross pair takes over
Nlia       pa     la     lt     vss  nmos_lvt  l=80n nfin=48  asej=5.712e-14 adej=5.712e-14 psej=6.816u pdej=6.816u  ; 1.1 mV sigma, 0.07 mV at the input at ss
Nlib       pb     lb     lt     vss  nmos_lvt  l=80n nfin=48  asej=5.712e-14 adej=5.712e-14 psej=6.816u pdej=6.816u  ; 1.1 mV sigma, 0.07 mV at the input at ss
Nlna       xa     xb     pa     vss  nmos_lvt  l=80n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; cross pair, 1.9 mV sigma, long for matching
Nlnb       xb     xa     pb     vss  nmos_lvt  l=80n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; cross pair, 1.9 mV sigma, long for matching
Nlpa       xa     xb     vdd    vdd  pmos_lvt  l=40n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; cross pair, acts once the NMOS pair has regenerated
Nlpb       xb     xa     vdd    vdd  pmos_lvt  l=40n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; cross pair, acts once the NMOS pair has regenerated
Nlrxa      xa     ckl    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; reset
Nlrxb      xb     ckl    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; reset
Nlrpa      pa     ckl    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; reset
Nlrpb      pb     ckl    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; reset

* ----------------------------------------------------------------------------
* Output latch and driver
* ----------------------------------------------------------------------------
* Equal inverters isolate xa and xb from the latch, whose held state would
* otherwise load one side more than the other and give the decision a memory.
Nsa_p      sa     xa     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; buffer, equal on both sides
Nsa_n      sa     xa     vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; buffer, equal on both sides
Nsb_p      sb     xb     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; buffer, equal on both sides
Nsb_n      sb     xb     vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; buffer, equal on both sides
Nqa_p1     qs     sb     vdd    vdd  pmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; NOR, twice for the stack
Nqa_p2     q      qn     qs     vdd  pmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; NOR, twice for the stack
Nqa_n1     q      sb     vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; NOR
Nqa_n2     q      qn     vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; NOR
Nqb_p1     qns    sa     vdd    vdd  pmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; NOR, twice for the stack
Nqb_p2     qn     q      qns    vdd  pmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; NOR, twice for the stack
Nqb_n1     qn     sa     vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; NOR
Nqb_n2     qn     q      vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; NOR
Nqd_p      qd     q      vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; dummy, balances the driver on qn
Nqd_n      qd     q      vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; dummy, balances the driver on qn
Nout_p     out    qn     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; a flip-flop input and its wire
Nout_n     out    qn     vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; a flip-flop input and its wire

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_ck1b    ck1b   vss {0.15f*wire_scale}
Cw_ck1     ck1    vss {0.15f*wire_scale}
Cw_ck2b    ck2b   vss {0.15f*wire_scale}
Cw_ck2     ck2    vss {0.15f*wire_scale}
Cw_ck3b    ck3b   vss {0.15f*wire_scale}
Cw_ck3     ck3    vss {0.15f*wire_scale}
Cw_cd1     cd1    vss {0.15f*wire_scale}
Cw_cd2     cd2    vss {0.15f*wire_scale}
Cw_cd3     cd3    vss {0.15f*wire_scale}
Cw_cd4     cd4    vss {0.15f*wire_scale}
Cw_ckl_b   ckl_b  vss {0.15f*wire_scale}
Cw_ckl     ckl    vss {0.15f*wire_scale}
Cw_nb      nb     vss {0.15f*wire_scale}
Cw_ba      ba     vss {0.15f*wire_scale}
Cw_bb      bb     vss {0.15f*wire_scale}
Cw_g1a     g1a    vss {0.15f*wire_scale}
Cw_g1b     g1b    vss {0.15f*wire_scale}
Cw_t1      t1     vss {0.15f*wire_scale}
Cw_d1a     d1a    vss {0.15f*wire_scale}
Cw_d1b     d1b    vss {0.15f*wire_scale}
Cw_t2      t2     vss {0.15f*wire_scale}
Cw_d2a     d2a    vss {0.15f*wire_scale}
Cw_d2b     d2b    vss {0.15f*wire_scale}
Cw_la      la     vss {0.15f*wire_scale}
Cw_lb      lb     vss {0.15f*wire_scale}
Cw_lt      lt     vss {0.15f*wire_scale}
Cw_pa      pa     vss {0.15f*wire_scale}
Cw_pb      pb     vss {0.15f*wire_scale}
Cw_xa      xa     vss {0.15f*wire_scale}
Cw_xb      xb     vss {0.15f*wire_scale}
Cw_q       q      vss {0.15f*wire_scale}
Cw_qn      qn     vss {0.15f*wire_scale}
Cw_qs      qs     vss {0.15f*wire_scale}
Cw_qns     qns    vss {0.15f*wire_scale}
Cw_sa      sa     vss {0.15f*wire_scale}
Cw_sb      sb     vss {0.15f*wire_scale}
Cw_qd      qd     vss {0.15f*wire_scale}
Cw_inp     inp    vss {0.15f*wire_scale}
Cw_inn     inn    vss {0.15f*wire_scale}
Cw_clk     clk    vss {0.15f*wire_scale}
Cw_out     out    vss {0.15f*wire_scale}
.ends pll_comp
