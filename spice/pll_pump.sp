* ============================================================================
* pll_pump.sp    Current-steering charge pump with replica and tap buffer
* ============================================================================

.subckt pll_pump vdd vss iu_pump ib_amp up up_b dn dn_b en force tap
+ code7 code6 code5 code4 code3 code2 code1 code0 vctrl

* ----------------------------------------------------------------------------
* Code DAC
* ----------------------------------------------------------------------------
* Binary copies of iu_pump set the one reference current of the output pair,
* so no code splits the matched devices. The 1280 nm copies gain less from
* their drain voltage than 80 nm ones, so the diode has 60 fins against 10 a
* unit to keep the code step of the first cut (1.80 uA at tt, code 18).
Niu        iu_pump iu_pump vss    vss  nmos_lvt  l=1280n nfin=60 asej=7.14e-14 adej=7.14e-14 psej=8.52u pdej=8.52u  ; 0.24 mV sigma in strong inversion, 0.43% of I0 at ff
Nbit0      db0    iu_pump vss    vss  nmos_lvt  l=1280n nfin=10  asej=1.19e-14 adej=1.19e-14 psej=1.42u pdej=1.42u  ; weight 1
Nsw0       pg     code0  db0    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; drop under 5 mV at full bit current
Nbit1      db1    iu_pump vss    vss  nmos_lvt  l=1280n nfin=20  asej=2.38e-14 adej=2.38e-14 psej=2.84u pdej=2.84u  ; weight 2
Nsw1       pg     code1  db1    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; drop under 5 mV at full bit current
Nbit2      db2    iu_pump vss    vss  nmos_lvt  l=1280n nfin=40  asej=4.76e-14 adej=4.76e-14 psej=5.68u pdej=5.68u  ; weight 4
Nsw2       pg     code2  db2    vss  nmos_lvt  l=20n nfin=5   asej=5.95e-15 adej=5.95e-15 psej=0.71u pdej=0.71u  ; drop under 5 mV at full bit current
Nbit3      db3    iu_pump vss    vss  nmos_lvt  l=1280n nfin=80  asej=9.52e-14 adej=9.52e-14 psej=11.36u pdej=11.36u  ; weight 8
Nsw3       pg     code3  db3    vss  nmos_lvt  l=20n nfin=10  asej=1.19e-14 adej=1.19e-14 psej=1.42u pdej=1.42u  ; drop under 5 mV at full bit current
Nbit4      db4    iu_pump vss    vss  nmos_lvt  l=1280n nfin=160 asej=1.904e-13 adej=1.904e-13 psej=22.72u pdej=22.72u  ; weight 16
Nsw4       pg     code4  db4    vss  nmos_lvt  l=20n nfin=20  asej=2.38e-14 adej=2.38e-14 psej=2.84u pdej=2.84u  ; drop under 5 mV at full bit current
Nbit5      db5    iu_pump vss    vss  nmos_lvt  l=1280n nfin=320 asej=3.808e-13 adej=3.808e-13 psej=45.44u pdej=45.44u  ; weight 32
Nsw5       pg     code5  db5    vss  nmos_lvt  l=20n nfin=40  asej=4.76e-14 adej=4.76e-14 psej=5.68u pdej=5.68u  ; drop under 5 mV at full bit current
Nbit6      db6    iu_pump vss    vss  nmos_lvt  l=1280n nfin=640 asej=7.616e-13 adej=7.616e-13 psej=90.88u pdej=90.88u  ; weight 64
Nsw6       pg     code6  db6    vss  nmos_lvt  l=20n nfin=80  asej=9.52e-14 adej=9.52e-14 psej=11.36u pdej=11.36u  ; drop under 5 mV at full bit current
Nbit7      db7    iu_pump vss    vss  nmos_lvt  l=1280n nfin=1280 asej=1.5232e-12 adej=1.5232e-12 psej=181.76u pdej=181.76u  ; weight 128
Nsw7       pg     code7  db7    vss  nmos_lvt  l=20n nfin=160 asej=1.904e-13 adej=1.904e-13 psej=22.72u pdej=22.72u  ; drop under 5 mV at full bit current

* ----------------------------------------------------------------------------
* Output pair and its references
* ----------------------------------------------------------------------------
* Npref and Npup each set I0 in full, because the replica makes DN follow UP.
* The five keep the fins per length of a 288-fin 40 nm pair for headroom at
* 200 uA and are four times as long, so fins x L/Lmin = 9216. Codes above 127
* come only from the replica in lock, with vctrl on a stored tap (8 to 24),
* so the pair is not widened for them. Twice the fins, with the switches
* doubled, held code 255 across the window but cut the charge a cycle per ps
* of phase at code 32 by 25% (PFD bench at tt, schematic).
Npref      pg     pg     vdd    vdd  pmos_lvt  l=160n nfin=1152 asej=1.371e-12 adej=1.371e-12 psej=163.6u pdej=163.6u  ; twin of the UP pair, 0.64% of I0 at ff, code 18
Npup       pu     pg     vdd    vdd  pmos_lvt  l=160n nfin=1152 asej=1.371e-12 adej=1.371e-12 psej=163.6u pdej=163.6u  ; matched, 0.49% of I0 at ff, headroom at 0.15 V
Npcopy     pc     pg     vdd    vdd  pmos_lvt  l=160n nfin=1152 asej=1.371e-12 adej=1.371e-12 psej=163.6u pdej=163.6u  ; matched, fins x L/Lmin = 9216
Nnref      nc     ng     vss    vss  nmos_slvt l=160n nfin=1152 asej=1.371e-12 adej=1.371e-12 psej=163.6u pdej=163.6u  ; matched, fins x L/Lmin = 9216
Nndn       nd     ng     vss    vss  nmos_slvt l=160n nfin=1152 asej=1.371e-12 adej=1.371e-12 psej=163.6u pdej=163.6u  ; matched, fins x L/Lmin = 9216, headroom at 0.15 V

* ----------------------------------------------------------------------------
* Steering gates
* ----------------------------------------------------------------------------
Nenb_p     enb    en     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; static enable
Nenb_n     enb    en     vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; static enable
Nunand_p1  uoff   up     vdd    vdd  pmos_slvt l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; drives 48 fins of switch gate
Nunand_p2  uoff   en     vdd    vdd  pmos_slvt l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; drives 48 fins of switch gate
Nunand_n1  uoff   up     ux     vss  nmos_slvt l=20n nfin=6   asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u  ; stacked pair, 1.5x for the stack
Nunand_n2  ux     en     vss    vss  nmos_slvt l=20n nfin=6   asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u  ; stacked pair, 1.5x for the stack
Nunor_p1   uy     up_b   vdd    vdd  pmos_slvt l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; stacked pair, 2x for the stack
Nunor_p2   uon    enb    uy     vdd  pmos_slvt l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; stacked pair, 2x for the stack
Nunor_n1   uon    up_b   vss    vss  nmos_slvt l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; drives 48 fins of switch gate
Nunor_n2   uon    enb    vss    vss  nmos_slvt l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; drives 48 fins of switch gate
Ndnand_p1  doff   dn     vdd    vdd  pmos_slvt l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; drives 48 fins of switch gate
Ndnand_p2  doff   en     vdd    vdd  pmos_slvt l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; drives 48 fins of switch gate
Ndnand_n1  doff   dn     dx     vss  nmos_slvt l=20n nfin=6   asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u  ; stacked pair, 1.5x for the stack
Ndnand_n2  dx     en     vss    vss  nmos_slvt l=20n nfin=6   asej=7.14e-15 adej=7.14e-15 psej=0.852u pdej=0.852u  ; stacked pair, 1.5x for the stack
Ndnor_p1   dy     dn_b   vdd    vdd  pmos_slvt l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; stacked pair, 2x for the stack
Ndnor_p2   don    enb    dy     vdd  pmos_slvt l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; stacked pair, 2x for the stack
Ndnor_n1   don    dn_b   vss    vss  nmos_slvt l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; drives 48 fins of switch gate
Ndnor_n2   don    enb    vss    vss  nmos_slvt l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; drives 48 fins of switch gate

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* Transmission gates keep the drop near 20 mV at 200 uA over the whole window.
Nuv_n      pu     uon    vctrl  vss  nmos_slvt l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; UP to vctrl, 20 mV at 200 uA
Nuv_p      pu     uoff   vctrl  vdd  pmos_slvt l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; UP to vctrl, 20 mV at 200 uA
Nud_n      pu     uoff   dummy  vss  nmos_slvt l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; UP to dummy, same as to vctrl
Nud_p      pu     uon    dummy  vdd  pmos_slvt l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; UP to dummy, same as to vctrl
Ndv_n      nd     don    vctrl  vss  nmos_slvt l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; DN from vctrl, 20 mV at 200 uA
Ndv_p      nd     doff   vctrl  vdd  pmos_slvt l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; DN from vctrl, 20 mV at 200 uA
Ndd_n      nd     doff   dummy  vss  nmos_slvt l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; DN from dummy, same as from vctrl
Ndd_p      nd     don    dummy  vdd  pmos_slvt l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; DN from dummy, same as from vctrl
* Always-on copies give the replica branch the same drop as the outputs.
Nrc_n      pc     vdd    dummy  vss  nmos_slvt l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; copy of the UP switch drop
Nrc_p      pc     vss    dummy  vdd  pmos_slvt l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; copy of the UP switch drop
Nrr_n      nc     vdd    dummy  vss  nmos_slvt l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; copy of the DN switch drop
Nrr_p      nc     vss    dummy  vdd  pmos_slvt l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=3.408u pdej=3.408u  ; copy of the DN switch drop

* ----------------------------------------------------------------------------
* Amplifier bias
* ----------------------------------------------------------------------------
Nib        ib_amp ib_amp vss    vss  nmos_lvt  l=80n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; 10 uA in, 0.6 uA a fin
Nibp_n     bp     ib_amp vss    vss  nmos_lvt  l=80n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; 2.5 uA into the PMOS bias
Nibp_p     bp     bp     vdd    vdd  pmos_lvt  l=80n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; PMOS tail reference, 2.5 uA

* ----------------------------------------------------------------------------
* Replica amplifier
* ----------------------------------------------------------------------------
* Holds the dummy node at vctrl by moving the DN gate, so the replica branch
* and the idle outputs carry equal UP and DN currents at the voltage of vctrl.
* Its mirrors run at 0.1 uA a fin in slvt, and the DN pair is slvt, so that
* the load and the DN gate sit low enough to keep the PMOS pair saturated
* with vctrl at 0.15 V and vdd at 0.665 V.
Nratn      rasn   ib_amp vss    vss  nmos_lvt  l=80n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; 2.5 uA tail
Nratp      rasp   bp     vdd    vdd  pmos_lvt  l=80n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; 2.5 uA tail
Nrapa      ng     vctrl  rasp   vdd  pmos_slvt l=40n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; gm at 0.15 V above ground, sized for offset
Nrapb      rald   dummy  rasp   vdd  pmos_slvt l=40n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; gm at 0.15 V above ground, sized for offset
Nrald      rald   rald   vss    vss  nmos_slvt l=40n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; load diode, sized for offset
Nralo      ng     rald   vss    vss  nmos_slvt l=40n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; load mirror, sized for offset
Nrana      rafa   vctrl  rasn   vss  nmos_slvt l=40n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; gm at 0.15 V below vdd, sized for offset
Nranb      rafb   dummy  rasn   vss  nmos_slvt l=40n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; gm at 0.15 V below vdd, sized for offset
Nrafad     rafa   rafa   vdd    vdd  pmos_slvt l=40n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; fold diode, sized for offset
Nrafao     rald   rafa   vdd    vdd  pmos_slvt l=40n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; fold into the load diode, sized for offset
Nrafbd     rafb   rafb   vdd    vdd  pmos_slvt l=40n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; fold diode, sized for offset
Nrafbo     ng     rafb   vdd    vdd  pmos_slvt l=40n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; fold into the output, sized for offset
Cng    ng    vss {2p*c_scale}      ; dominant pole, 60 degrees with the dummy pole
Cdum   dummy vss {1p*c_scale}      ; 20 mV for a lone 200 ps pulse at 100 uA

* ----------------------------------------------------------------------------
* Tap buffer
* ----------------------------------------------------------------------------
* Two copies of the input stage drive the push-pull output, so either output
* device can be driven hard while the other is cut off.
Nbptn      bpsn   ib_amp vss    vss  nmos_lvt  l=80n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; 2.5 uA tail
Nbptp      bpsp   bp     vdd    vdd  pmos_lvt  l=80n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; 2.5 uA tail
Nbpna      bgp    tap    bpsn   vss  nmos_slvt l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; gm at 0.15 V below vdd
Nbpnb      bpld   bs     bpsn   vss  nmos_slvt l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; gm at 0.15 V below vdd
Nbpld      bpld   bpld   vdd    vdd  pmos_lvt  l=40n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; load diode
Nbplo      bgp    bpld   vdd    vdd  pmos_lvt  l=40n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; load mirror
Nbppa      bpfa   tap    bpsp   vdd  pmos_slvt l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; gm at 0.15 V above ground
Nbppb      bpfb   bs     bpsp   vdd  pmos_slvt l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; gm at 0.15 V above ground
Nbpfad     bpfa   bpfa   vss    vss  nmos_lvt  l=40n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; fold diode
Nbpfao     bpld   bpfa   vss    vss  nmos_lvt  l=40n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; fold from the load diode
Nbpfbd     bpfb   bpfb   vss    vss  nmos_lvt  l=40n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; fold diode
Nbpfbo     bgp    bpfb   vss    vss  nmos_lvt  l=40n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; fold from the output
Nbntn      bnsn   ib_amp vss    vss  nmos_lvt  l=80n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; 2.5 uA tail
Nbntp      bnsp   bp     vdd    vdd  pmos_lvt  l=80n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; 2.5 uA tail
Nbnpa      bgn    tap    bnsp   vdd  pmos_slvt l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; gm at 0.15 V above ground
Nbnpb      bnld   bs     bnsp   vdd  pmos_slvt l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; gm at 0.15 V above ground
Nbnld      bnld   bnld   vss    vss  nmos_lvt  l=40n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; load diode
Nbnlo      bgn    bnld   vss    vss  nmos_lvt  l=40n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; load mirror
Nbnna      bnfa   tap    bnsn   vss  nmos_slvt l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; gm at 0.15 V below vdd
Nbnnb      bnfb   bs     bnsn   vss  nmos_slvt l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; gm at 0.15 V below vdd
Nbnfad     bnfa   bnfa   vdd    vdd  pmos_lvt  l=40n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; fold diode
Nbnfao     bnld   bnfa   vdd    vdd  pmos_lvt  l=40n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; fold into the load diode
Nbnfbd     bnfb   bnfb   vdd    vdd  pmos_lvt  l=40n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; fold diode
Nbnfbo     bgn    bnfb   vdd    vdd  pmos_lvt  l=40n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=0.568u pdej=0.568u  ; fold into the output
Nbop       bo     bgp    vdd    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; sources over 100 uA into RZ and CZ
Nbon       bo     bgn    vss    vss  nmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=1.136u pdej=1.136u  ; sinks over 100 uA from RZ and CZ
Ccp    bo    bgp {100f*c_scale}    ; Miller, PMOS side
Ccn    bo    bgn {100f*c_scale}    ; Miller, NMOS side
* Idle, the output devices are held off and the output is parked at ground.
* The input stages stay biased, so no node is left to leakage.
Nbgp_off   bgp    force  vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; holds the output PMOS off
Nbgn_off   bgn    forceb vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; holds the output NMOS off
Nbo_off    bo     forceb vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; parks the idle output at ground

* ----------------------------------------------------------------------------
* Force switch
* ----------------------------------------------------------------------------
Nforceb_p  forceb force  vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; static control
Nforceb_n  forceb force  vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; static control
Nfs_n      bo     force  vctrl  vss  nmos_lvt  l=20n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; lvt for leakage, a few hundred ohm
Nfs_p      bo     forceb vctrl  vdd  pmos_lvt  l=20n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=2.272u pdej=2.272u  ; lvt for leakage, a few hundred ohm
* The buffer senses vctrl itself, so the switch drop is inside its loop.
Nss_n      bs     force  vctrl  vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; sense only, carries no current
Nss_p      bs     forceb vctrl  vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; sense only, carries no current
Nsi_n      bs     forceb bo     vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; keeps the idle input defined
Nsi_p      bs     force  bo     vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u  ; keeps the idle input defined

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_db0     db0     vss {0.15f*wire_scale}
Cw_pg      pg      vss {0.6f*wire_scale}  ; spans the output pair
Cw_db1     db1     vss {0.15f*wire_scale}
Cw_db2     db2     vss {0.15f*wire_scale}
Cw_db3     db3     vss {0.15f*wire_scale}
Cw_db4     db4     vss {0.15f*wire_scale}
Cw_db5     db5     vss {0.15f*wire_scale}
Cw_db6     db6     vss {0.15f*wire_scale}
Cw_db7     db7     vss {0.15f*wire_scale}
Cw_pu      pu      vss {0.6f*wire_scale}  ; spans the output pair
Cw_pc      pc      vss {0.15f*wire_scale}
Cw_nc      nc      vss {0.15f*wire_scale}
Cw_ng      ng      vss {0.6f*wire_scale}  ; spans the output pair
Cw_nd      nd      vss {0.6f*wire_scale}  ; spans the output pair
Cw_enb     enb     vss {0.15f*wire_scale}
Cw_uoff    uoff    vss {0.15f*wire_scale}
Cw_ux      ux      vss {0.15f*wire_scale}
Cw_uy      uy      vss {0.15f*wire_scale}
Cw_uon     uon     vss {0.15f*wire_scale}
Cw_doff    doff    vss {0.15f*wire_scale}
Cw_dx      dx      vss {0.15f*wire_scale}
Cw_dy      dy      vss {0.15f*wire_scale}
Cw_don     don     vss {0.15f*wire_scale}
Cw_vctrl   vctrl   vss {0.6f*wire_scale}  ; spans the output pair
Cw_dummy   dummy   vss {0.6f*wire_scale}  ; spans the output pair
Cw_bp      bp      vss {0.15f*wire_scale}
Cw_rasn    rasn    vss {0.15f*wire_scale}
Cw_rasp    rasp    vss {0.15f*wire_scale}
Cw_rald    rald    vss {0.15f*wire_scale}
Cw_rafa    rafa    vss {0.15f*wire_scale}
Cw_rafb    rafb    vss {0.15f*wire_scale}
Cw_bpsn    bpsn    vss {0.15f*wire_scale}
Cw_bpsp    bpsp    vss {0.15f*wire_scale}
Cw_bgp     bgp     vss {0.15f*wire_scale}
Cw_bpld    bpld    vss {0.15f*wire_scale}
Cw_bs      bs      vss {0.15f*wire_scale}
Cw_bpfa    bpfa    vss {0.15f*wire_scale}
Cw_bpfb    bpfb    vss {0.15f*wire_scale}
Cw_bnsn    bnsn    vss {0.15f*wire_scale}
Cw_bnsp    bnsp    vss {0.15f*wire_scale}
Cw_bgn     bgn     vss {0.15f*wire_scale}
Cw_bnld    bnld    vss {0.15f*wire_scale}
Cw_bnfa    bnfa    vss {0.15f*wire_scale}
Cw_bnfb    bnfb    vss {0.15f*wire_scale}
Cw_bo      bo      vss {0.15f*wire_scale}
Cw_forceb  forceb  vss {0.15f*wire_scale}
.ends pll_pump
