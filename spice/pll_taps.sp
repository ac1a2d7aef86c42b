* ============================================================================
* pll_taps.sp    Supply-ratio tap string and 5-bit tap mux
* ============================================================================

.subckt pll_taps vdd vss tap_sel4 tap_sel3 tap_sel2 tap_sel1 tap_sel0 tap rep_sel4 rep_sel3 rep_sel2 rep_sel1 rep_sel0 tap_r

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------
* Every tap is a fixed fraction of vdd, so the taps follow the window's edges
* and never a bias current. r_scale moves the string current, not the taps.
Rtop  vdd  t31  {46.5k*r_scale}   ; 0.15 V of 0.70 V above tap 31, 11.625 segments
Rs31  t31  t30  {4k*r_scale}     ; one step, 3.2 uA string current
Rs30  t30  t29  {4k*r_scale}     ; one step, 3.2 uA string current
Rs29  t29  t28  {4k*r_scale}     ; one step, 3.2 uA string current
Rs28  t28  t27  {4k*r_scale}     ; one step, 3.2 uA string current
Rs27  t27  t26  {4k*r_scale}     ; one step, 3.2 uA string current
Rs26  t26  t25  {4k*r_scale}     ; one step, 3.2 uA string current
Rs25  t25  t24  {4k*r_scale}     ; one step, 3.2 uA string current
Rs24  t24  t23  {4k*r_scale}     ; one step, 3.2 uA string current
Rs23  t23  t22  {4k*r_scale}     ; one step, 3.2 uA string current
Rs22  t22  t21  {4k*r_scale}     ; one step, 3.2 uA string current
Rs21  t21  t20  {4k*r_scale}     ; one step, 3.2 uA string current
Rs20  t20  t19  {4k*r_scale}     ; one step, 3.2 uA string current
Rs19  t19  t18  {4k*r_scale}     ; one step, 3.2 uA string current
Rs18  t18  t17  {4k*r_scale}     ; one step, 3.2 uA string current
Rs17  t17  t16  {4k*r_scale}     ; one step, 3.2 uA string current
Rs16  t16  t15  {4k*r_scale}     ; one step, 3.2 uA string current
Rs15  t15  t14  {4k*r_scale}     ; one step, 3.2 uA string current
Rs14  t14  t13  {4k*r_scale}     ; one step, 3.2 uA string current
Rs13  t13  t12  {4k*r_scale}     ; one step, 3.2 uA string current
Rs12  t12  t11  {4k*r_scale}     ; one step, 3.2 uA string current
Rs11  t11  t10  {4k*r_scale}     ; one step, 3.2 uA string current
Rs10  t10  t9   {4k*r_scale}     ; one step, 3.2 uA string current
Rs9   t9   t8   {4k*r_scale}     ; one step, 3.2 uA string current
Rs8   t8   t7   {4k*r_scale}     ; one step, 3.2 uA string current
Rs7   t7   t6   {4k*r_scale}     ; one step, 3.2 uA string current
Rs6   t6   t5   {4k*r_scale}     ; one step, 3.2 uA string current
Rs5   t5   t4   {4k*r_scale}     ; one step, 3.2 uA string current
Rs4   t4   t3   {4k*r_scale}     ; one step, 3.2 uA string current
Rs3   t3   t2   {4k*r_scale}     ; one step, 3.2 uA string current
Rs2   t2   t1   {4k*r_scale}     ; one step, 3.2 uA string current
Rs1   t1   t0   {4k*r_scale}     ; one step, 3.2 uA string current
Rbot  t0   vss  {46.5k*r_scale}   ; 0.15 V of 0.70 V below tap 0, 11.625 segments

* ----------------------------------------------------------------------------
* Select complements
* ----------------------------------------------------------------------------
Nsel0_p     sb0    tap_sel0 vdd    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nsel0_n     sb0    tap_sel0 vss    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nsel1_p     sb1    tap_sel1 vdd    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nsel1_n     sb1    tap_sel1 vss    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nsel2_p     sb2    tap_sel2 vdd    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nsel2_n     sb2    tap_sel2 vss    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nsel3_p     sb3    tap_sel3 vdd    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nsel3_n     sb3    tap_sel3 vss    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nsel4_p     sb4    tap_sel4 vdd    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nsel4_n     sb4    tap_sel4 vss    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select

* ----------------------------------------------------------------------------
* Binary tree of transmission gates, tap_sel0 first
* ----------------------------------------------------------------------------
* lvt gates stay on over 0.15 V to 0.59 V at 0.665 V and leak only nA into
* a path that carries no static current (the buffer input is a gate).
Ng0_0a_n    t0     sb0    m1_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_0a_p    t0     tap_sel0 m1_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_0b_n    t1     tap_sel0 m1_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_0b_p    t1     sb0    m1_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_1a_n    t2     sb0    m1_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_1a_p    t2     tap_sel0 m1_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_1b_n    t3     tap_sel0 m1_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_1b_p    t3     sb0    m1_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_2a_n    t4     sb0    m1_2   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_2a_p    t4     tap_sel0 m1_2   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_2b_n    t5     tap_sel0 m1_2   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_2b_p    t5     sb0    m1_2   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_3a_n    t6     sb0    m1_3   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_3a_p    t6     tap_sel0 m1_3   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_3b_n    t7     tap_sel0 m1_3   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_3b_p    t7     sb0    m1_3   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_4a_n    t8     sb0    m1_4   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_4a_p    t8     tap_sel0 m1_4   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_4b_n    t9     tap_sel0 m1_4   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_4b_p    t9     sb0    m1_4   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_5a_n    t10    sb0    m1_5   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_5a_p    t10    tap_sel0 m1_5   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_5b_n    t11    tap_sel0 m1_5   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_5b_p    t11    sb0    m1_5   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_6a_n    t12    sb0    m1_6   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_6a_p    t12    tap_sel0 m1_6   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_6b_n    t13    tap_sel0 m1_6   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_6b_p    t13    sb0    m1_6   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_7a_n    t14    sb0    m1_7   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_7a_p    t14    tap_sel0 m1_7   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_7b_n    t15    tap_sel0 m1_7   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_7b_p    t15    sb0    m1_7   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_8a_n    t16    sb0    m1_8   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_8a_p    t16    tap_sel0 m1_8   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_8b_n    t17    tap_sel0 m1_8   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_8b_p    t17    sb0    m1_8   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_9a_n    t18    sb0    m1_9   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_9a_p    t18    tap_sel0 m1_9   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_9b_n    t19    tap_sel0 m1_9   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_9b_p    t19    sb0    m1_9   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_10a_n   t20    sb0    m1_10  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_10a_p   t20    tap_sel0 m1_10  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_10b_n   t21    tap_sel0 m1_10  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_10b_p   t21    sb0    m1_10  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_11a_n   t22    sb0    m1_11  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_11a_p   t22    tap_sel0 m1_11  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_11b_n   t23    tap_sel0 m1_11  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_11b_p   t23    sb0    m1_11  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_12a_n   t24    sb0    m1_12  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_12a_p   t24    tap_sel0 m1_12  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_12b_n   t25    tap_sel0 m1_12  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_12b_p   t25    sb0    m1_12  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_13a_n   t26    sb0    m1_13  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_13a_p   t26    tap_sel0 m1_13  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_13b_n   t27    tap_sel0 m1_13  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_13b_p   t27    sb0    m1_13  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_14a_n   t28    sb0    m1_14  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_14a_p   t28    tap_sel0 m1_14  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_14b_n   t29    tap_sel0 m1_14  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_14b_p   t29    sb0    m1_14  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_15a_n   t30    sb0    m1_15  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_15a_p   t30    tap_sel0 m1_15  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_15b_n   t31    tap_sel0 m1_15  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng0_15b_p   t31    sb0    m1_15  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_0a_n    m1_0   sb1    m2_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_0a_p    m1_0   tap_sel1 m2_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_0b_n    m1_1   tap_sel1 m2_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_0b_p    m1_1   sb1    m2_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_1a_n    m1_2   sb1    m2_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_1a_p    m1_2   tap_sel1 m2_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_1b_n    m1_3   tap_sel1 m2_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_1b_p    m1_3   sb1    m2_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_2a_n    m1_4   sb1    m2_2   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_2a_p    m1_4   tap_sel1 m2_2   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_2b_n    m1_5   tap_sel1 m2_2   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_2b_p    m1_5   sb1    m2_2   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_3a_n    m1_6   sb1    m2_3   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_3a_p    m1_6   tap_sel1 m2_3   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_3b_n    m1_7   tap_sel1 m2_3   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_3b_p    m1_7   sb1    m2_3   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_4a_n    m1_8   sb1    m2_4   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_4a_p    m1_8   tap_sel1 m2_4   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_4b_n    m1_9   tap_sel1 m2_4   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_4b_p    m1_9   sb1    m2_4   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_5a_n    m1_10  sb1    m2_5   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_5a_p    m1_10  tap_sel1 m2_5   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_5b_n    m1_11  tap_sel1 m2_5   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_5b_p    m1_11  sb1    m2_5   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_6a_n    m1_12  sb1    m2_6   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_6a_p    m1_12  tap_sel1 m2_6   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_6b_n    m1_13  tap_sel1 m2_6   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_6b_p    m1_13  sb1    m2_6   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_7a_n    m1_14  sb1    m2_7   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_7a_p    m1_14  tap_sel1 m2_7   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_7b_n    m1_15  tap_sel1 m2_7   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng1_7b_p    m1_15  sb1    m2_7   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_0a_n    m2_0   sb2    m3_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_0a_p    m2_0   tap_sel2 m3_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_0b_n    m2_1   tap_sel2 m3_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_0b_p    m2_1   sb2    m3_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_1a_n    m2_2   sb2    m3_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_1a_p    m2_2   tap_sel2 m3_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_1b_n    m2_3   tap_sel2 m3_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_1b_p    m2_3   sb2    m3_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_2a_n    m2_4   sb2    m3_2   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_2a_p    m2_4   tap_sel2 m3_2   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_2b_n    m2_5   tap_sel2 m3_2   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_2b_p    m2_5   sb2    m3_2   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_3a_n    m2_6   sb2    m3_3   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_3a_p    m2_6   tap_sel2 m3_3   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_3b_n    m2_7   tap_sel2 m3_3   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng2_3b_p    m2_7   sb2    m3_3   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng3_0a_n    m3_0   sb3    m4_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng3_0a_p    m3_0   tap_sel3 m4_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng3_0b_n    m3_1   tap_sel3 m4_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng3_0b_p    m3_1   sb3    m4_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng3_1a_n    m3_2   sb3    m4_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng3_1a_p    m3_2   tap_sel3 m4_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng3_1b_n    m3_3   tap_sel3 m4_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng3_1b_p    m3_3   sb3    m4_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng4_0a_n    m4_0   sb4    tap    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng4_0a_p    m4_0   tap_sel4 tap    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng4_0b_n    m4_1   tap_sel4 tap    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Ng4_0b_p    m4_1   sb4    tap    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample

* ----------------------------------------------------------------------------
* Second mux for the replica's tap r, the same tree on the same string
* ----------------------------------------------------------------------------
Nrsel0_p     rsb0    rep_sel0 vdd    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nrsel0_n     rsb0    rep_sel0 vss    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nrsel1_p     rsb1    rep_sel1 vdd    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nrsel1_n     rsb1    rep_sel1 vss    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nrsel2_p     rsb2    rep_sel2 vdd    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nrsel2_n     rsb2    rep_sel2 vss    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nrsel3_p     rsb3    rep_sel3 vdd    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nrsel3_n     rsb3    rep_sel3 vss    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nrsel4_p     rsb4    rep_sel4 vdd    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nrsel4_n     rsb4    rep_sel4 vss    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; min inverter, static select
Nr0_0a_n    t0     rsb0    r1_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_0a_p    t0     rep_sel0 r1_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_0b_n    t1     rep_sel0 r1_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_0b_p    t1     rsb0    r1_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_1a_n    t2     rsb0    r1_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_1a_p    t2     rep_sel0 r1_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_1b_n    t3     rep_sel0 r1_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_1b_p    t3     rsb0    r1_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_2a_n    t4     rsb0    r1_2   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_2a_p    t4     rep_sel0 r1_2   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_2b_n    t5     rep_sel0 r1_2   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_2b_p    t5     rsb0    r1_2   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_3a_n    t6     rsb0    r1_3   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_3a_p    t6     rep_sel0 r1_3   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_3b_n    t7     rep_sel0 r1_3   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_3b_p    t7     rsb0    r1_3   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_4a_n    t8     rsb0    r1_4   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_4a_p    t8     rep_sel0 r1_4   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_4b_n    t9     rep_sel0 r1_4   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_4b_p    t9     rsb0    r1_4   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_5a_n    t10    rsb0    r1_5   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_5a_p    t10    rep_sel0 r1_5   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_5b_n    t11    rep_sel0 r1_5   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_5b_p    t11    rsb0    r1_5   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_6a_n    t12    rsb0    r1_6   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_6a_p    t12    rep_sel0 r1_6   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_6b_n    t13    rep_sel0 r1_6   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_6b_p    t13    rsb0    r1_6   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_7a_n    t14    rsb0    r1_7   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_7a_p    t14    rep_sel0 r1_7   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_7b_n    t15    rep_sel0 r1_7   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_7b_p    t15    rsb0    r1_7   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_8a_n    t16    rsb0    r1_8   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_8a_p    t16    rep_sel0 r1_8   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_8b_n    t17    rep_sel0 r1_8   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_8b_p    t17    rsb0    r1_8   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_9a_n    t18    rsb0    r1_9   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_9a_p    t18    rep_sel0 r1_9   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_9b_n    t19    rep_sel0 r1_9   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_9b_p    t19    rsb0    r1_9   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_10a_n   t20    rsb0    r1_10  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_10a_p   t20    rep_sel0 r1_10  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_10b_n   t21    rep_sel0 r1_10  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_10b_p   t21    rsb0    r1_10  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_11a_n   t22    rsb0    r1_11  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_11a_p   t22    rep_sel0 r1_11  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_11b_n   t23    rep_sel0 r1_11  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_11b_p   t23    rsb0    r1_11  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_12a_n   t24    rsb0    r1_12  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_12a_p   t24    rep_sel0 r1_12  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_12b_n   t25    rep_sel0 r1_12  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_12b_p   t25    rsb0    r1_12  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_13a_n   t26    rsb0    r1_13  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_13a_p   t26    rep_sel0 r1_13  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_13b_n   t27    rep_sel0 r1_13  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_13b_p   t27    rsb0    r1_13  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_14a_n   t28    rsb0    r1_14  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_14a_p   t28    rep_sel0 r1_14  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_14b_n   t29    rep_sel0 r1_14  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_14b_p   t29    rsb0    r1_14  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_15a_n   t30    rsb0    r1_15  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_15a_p   t30    rep_sel0 r1_15  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_15b_n   t31    rep_sel0 r1_15  vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr0_15b_p   t31    rsb0    r1_15  vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_0a_n    r1_0   rsb1    r2_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_0a_p    r1_0   rep_sel1 r2_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_0b_n    r1_1   rep_sel1 r2_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_0b_p    r1_1   rsb1    r2_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_1a_n    r1_2   rsb1    r2_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_1a_p    r1_2   rep_sel1 r2_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_1b_n    r1_3   rep_sel1 r2_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_1b_p    r1_3   rsb1    r2_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_2a_n    r1_4   rsb1    r2_2   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_2a_p    r1_4   rep_sel1 r2_2   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_2b_n    r1_5   rep_sel1 r2_2   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_2b_p    r1_5   rsb1    r2_2   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_3a_n    r1_6   rsb1    r2_3   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_3a_p    r1_6   rep_sel1 r2_3   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_3b_n    r1_7   rep_sel1 r2_3   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_3b_p    r1_7   rsb1    r2_3   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_4a_n    r1_8   rsb1    r2_4   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_4a_p    r1_8   rep_sel1 r2_4   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_4b_n    r1_9   rep_sel1 r2_4   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_4b_p    r1_9   rsb1    r2_4   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_5a_n    r1_10  rsb1    r2_5   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_5a_p    r1_10  rep_sel1 r2_5   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_5b_n    r1_11  rep_sel1 r2_5   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_5b_p    r1_11  rsb1    r2_5   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_6a_n    r1_12  rsb1    r2_6   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_6a_p    r1_12  rep_sel1 r2_6   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_6b_n    r1_13  rep_sel1 r2_6   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_6b_p    r1_13  rsb1    r2_6   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_7a_n    r1_14  rsb1    r2_7   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_7a_p    r1_14  rep_sel1 r2_7   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_7b_n    r1_15  rep_sel1 r2_7   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr1_7b_p    r1_15  rsb1    r2_7   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_0a_n    r2_0   rsb2    r3_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_0a_p    r2_0   rep_sel2 r3_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_0b_n    r2_1   rep_sel2 r3_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_0b_p    r2_1   rsb2    r3_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_1a_n    r2_2   rsb2    r3_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_1a_p    r2_2   rep_sel2 r3_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_1b_n    r2_3   rep_sel2 r3_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_1b_p    r2_3   rsb2    r3_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_2a_n    r2_4   rsb2    r3_2   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_2a_p    r2_4   rep_sel2 r3_2   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_2b_n    r2_5   rep_sel2 r3_2   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_2b_p    r2_5   rsb2    r3_2   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_3a_n    r2_6   rsb2    r3_3   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_3a_p    r2_6   rep_sel2 r3_3   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_3b_n    r2_7   rep_sel2 r3_3   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr2_3b_p    r2_7   rsb2    r3_3   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr3_0a_n    r3_0   rsb3    r4_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr3_0a_p    r3_0   rep_sel3 r4_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr3_0b_n    r3_1   rep_sel3 r4_0   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr3_0b_p    r3_1   rsb3    r4_0   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr3_1a_n    r3_2   rsb3    r4_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr3_1a_p    r3_2   rep_sel3 r4_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr3_1b_n    r3_3   rep_sel3 r4_1   vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr3_1b_p    r3_3   rsb3    r4_1   vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr4_0a_n    r4_0   rsb4    tap_r    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr4_0a_p    r4_0   rep_sel4 tap_r    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr4_0b_n    r4_1   rep_sel4 tap_r    vss  nmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample
Nr4_0b_p    r4_1   rsb4    tap_r    vdd  pmos_lvt  l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=0.284u pdej=0.284u   ; 2 fins, tens of kohm is ample

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_t0     t0     vss {0.15f*wire_scale}
Cw_t1     t1     vss {0.15f*wire_scale}
Cw_t2     t2     vss {0.15f*wire_scale}
Cw_t3     t3     vss {0.15f*wire_scale}
Cw_t4     t4     vss {0.15f*wire_scale}
Cw_t5     t5     vss {0.15f*wire_scale}
Cw_t6     t6     vss {0.15f*wire_scale}
Cw_t7     t7     vss {0.15f*wire_scale}
Cw_t8     t8     vss {0.15f*wire_scale}
Cw_t9     t9     vss {0.15f*wire_scale}
Cw_t10    t10    vss {0.15f*wire_scale}
Cw_t11    t11    vss {0.15f*wire_scale}
Cw_t12    t12    vss {0.15f*wire_scale}
Cw_t13    t13    vss {0.15f*wire_scale}
Cw_t14    t14    vss {0.15f*wire_scale}
Cw_t15    t15    vss {0.15f*wire_scale}
Cw_t16    t16    vss {0.15f*wire_scale}
Cw_t17    t17    vss {0.15f*wire_scale}
Cw_t18    t18    vss {0.15f*wire_scale}
Cw_t19    t19    vss {0.15f*wire_scale}
Cw_t20    t20    vss {0.15f*wire_scale}
Cw_t21    t21    vss {0.15f*wire_scale}
Cw_t22    t22    vss {0.15f*wire_scale}
Cw_t23    t23    vss {0.15f*wire_scale}
Cw_t24    t24    vss {0.15f*wire_scale}
Cw_t25    t25    vss {0.15f*wire_scale}
Cw_t26    t26    vss {0.15f*wire_scale}
Cw_t27    t27    vss {0.15f*wire_scale}
Cw_t28    t28    vss {0.15f*wire_scale}
Cw_t29    t29    vss {0.15f*wire_scale}
Cw_t30    t30    vss {0.15f*wire_scale}
Cw_t31    t31    vss {0.15f*wire_scale}
Cw_sb0    sb0    vss {0.15f*wire_scale}
Cw_sb1    sb1    vss {0.15f*wire_scale}
Cw_sb2    sb2    vss {0.15f*wire_scale}
Cw_sb3    sb3    vss {0.15f*wire_scale}
Cw_sb4    sb4    vss {0.15f*wire_scale}
Cw_m1_0   m1_0   vss {0.15f*wire_scale}
Cw_m1_1   m1_1   vss {0.15f*wire_scale}
Cw_m1_2   m1_2   vss {0.15f*wire_scale}
Cw_m1_3   m1_3   vss {0.15f*wire_scale}
Cw_m1_4   m1_4   vss {0.15f*wire_scale}
Cw_m1_5   m1_5   vss {0.15f*wire_scale}
Cw_m1_6   m1_6   vss {0.15f*wire_scale}
Cw_m1_7   m1_7   vss {0.15f*wire_scale}
Cw_m1_8   m1_8   vss {0.15f*wire_scale}
Cw_m1_9   m1_9   vss {0.15f*wire_scale}
Cw_m1_10  m1_10  vss {0.15f*wire_scale}
Cw_m1_11  m1_11  vss {0.15f*wire_scale}
Cw_m1_12  m1_12  vss {0.15f*wire_scale}
Cw_m1_13  m1_13  vss {0.15f*wire_scale}
Cw_m1_14  m1_14  vss {0.15f*wire_scale}
Cw_m1_15  m1_15  vss {0.15f*wire_scale}
Cw_m2_0   m2_0   vss {0.15f*wire_scale}
Cw_m2_1   m2_1   vss {0.15f*wire_scale}
Cw_m2_2   m2_2   vss {0.15f*wire_scale}
Cw_m2_3   m2_3   vss {0.15f*wire_scale}
Cw_m2_4   m2_4   vss {0.15f*wire_scale}
Cw_m2_5   m2_5   vss {0.15f*wire_scale}
Cw_m2_6   m2_6   vss {0.15f*wire_scale}
Cw_m2_7   m2_7   vss {0.15f*wire_scale}
Cw_m3_0   m3_0   vss {0.15f*wire_scale}
Cw_m3_1   m3_1   vss {0.15f*wire_scale}
Cw_m3_2   m3_2   vss {0.15f*wire_scale}
Cw_m3_3   m3_3   vss {0.15f*wire_scale}
Cw_m4_0   m4_0   vss {0.15f*wire_scale}
Cw_m4_1   m4_1   vss {0.15f*wire_scale}
Cw_tap    tap    vss {0.6f*wire_scale}     ; runs to the tap buffer in the pump
Cw_rsb0    rsb0    vss {0.15f*wire_scale}
Cw_rsb1    rsb1    vss {0.15f*wire_scale}
Cw_rsb2    rsb2    vss {0.15f*wire_scale}
Cw_rsb3    rsb3    vss {0.15f*wire_scale}
Cw_rsb4    rsb4    vss {0.15f*wire_scale}
Cw_r1_0   r1_0   vss {0.15f*wire_scale}
Cw_r1_1   r1_1   vss {0.15f*wire_scale}
Cw_r1_2   r1_2   vss {0.15f*wire_scale}
Cw_r1_3   r1_3   vss {0.15f*wire_scale}
Cw_r1_4   r1_4   vss {0.15f*wire_scale}
Cw_r1_5   r1_5   vss {0.15f*wire_scale}
Cw_r1_6   r1_6   vss {0.15f*wire_scale}
Cw_r1_7   r1_7   vss {0.15f*wire_scale}
Cw_r1_8   r1_8   vss {0.15f*wire_scale}
Cw_r1_9   r1_9   vss {0.15f*wire_scale}
Cw_r1_10  r1_10  vss {0.15f*wire_scale}
Cw_r1_11  r1_11  vss {0.15f*wire_scale}
Cw_r1_12  r1_12  vss {0.15f*wire_scale}
Cw_r1_13  r1_13  vss {0.15f*wire_scale}
Cw_r1_14  r1_14  vss {0.15f*wire_scale}
Cw_r1_15  r1_15  vss {0.15f*wire_scale}
Cw_r2_0   r2_0   vss {0.15f*wire_scale}
Cw_r2_1   r2_1   vss {0.15f*wire_scale}
Cw_r2_2   r2_2   vss {0.15f*wire_scale}
Cw_r2_3   r2_3   vss {0.15f*wire_scale}
Cw_r2_4   r2_4   vss {0.15f*wire_scale}
Cw_r2_5   r2_5   vss {0.15f*wire_scale}
Cw_r2_6   r2_6   vss {0.15f*wire_scale}
Cw_r2_7   r2_7   vss {0.15f*wire_scale}
Cw_r3_0   r3_0   vss {0.15f*wire_scale}
Cw_r3_1   r3_1   vss {0.15f*wire_scale}
Cw_r3_2   r3_2   vss {0.15f*wire_scale}
Cw_r3_3   r3_3   vss {0.15f*wire_scale}
Cw_r4_0   r4_0   vss {0.15f*wire_scale}
Cw_r4_1   r4_1   vss {0.15f*wire_scale}
Cw_tap_r  tap_r  vss {0.6f*wire_scale}     ; runs to the replica's control gates
.ends pll_taps
