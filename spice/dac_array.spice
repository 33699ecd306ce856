* ============================================================================
* dac_array.spice   keyed DAC and offset current array
* ============================================================================

.subckt dac_array VDD VSS XP XM KAP KAM KBP KBM RANGE CHOP PREF NREF PCASB NCASB IBIAS

* ----------------------------------------------------------------------------
* Range and chop decode
* ----------------------------------------------------------------------------
* home and swap steer sub-units 2 to 4 of every offset and base unit to the
* unit's own side or to the other one; both are low in the +/-2.5 uA range.
Xrange    RANGE    VSS      VSS      VDD      VDD      range_n  sky130_fd_sc_hd__inv_1
Xchop     CHOP     VSS      VSS      VDD      VDD      chop_n   sky130_fd_sc_hd__inv_1
Xhome_n   RANGE    chop_n   VSS      VSS      VDD      VDD      home_n   sky130_fd_sc_hd__nand2_1
Xswap_n   RANGE    CHOP     VSS      VSS      VDD      VDD      swap_n   sky130_fd_sc_hd__nand2_1
Xhome     home_n   VSS      VSS      VDD      VDD      home     sky130_fd_sc_hd__inv_1
Xswap     swap_n   VSS      VSS      VDD      VDD      swap     sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
Xpcas     PCASB    PCASB    VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  W=0.5   L=2     ad=0.145 as=0.145 pd=1.58   ps=1.58                             $ leaves 0.4 to 0.55 V on the PMOS mirrors
Xncas     NCASB    NCASB    VSS      VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=5     ad=0.122 as=0.122 pd=1.42   ps=1.42                             $ leaves 0.32 to 0.38 V on the NMOS mirrors

* ----------------------------------------------------------------------------
* PMOS reference, one unit as a diode
* ----------------------------------------------------------------------------
XprM1     pr_s1    PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58                            $ same as every PMOS sub-unit
XprC1     PREF     PCASB    pr_s1    VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58                             $ cascode copies Vds of the units
XprM2     pr_s2    PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
XprC2     PREF     PCASB    pr_s2    VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XprM3     pr_s3    PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
XprC3     PREF     PCASB    pr_s3    VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
XprM4     pr_s4    PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
XprC4     PREF     PCASB    pr_s4    VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* NMOS reference, one sub-unit as a diode
* ----------------------------------------------------------------------------
* IREF enters here, so this one mirror stage sets the full scale.
XnrM1     nr_s1    NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58                            $ same as every NMOS sub-unit
XnrC1     NREF     NCASB    nr_s1    VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58                             $ cascode copies Vds of the units

* ----------------------------------------------------------------------------
* Bias feed
* ----------------------------------------------------------------------------
* The bias block's 2.5 uA, taken from one more sub-unit without a cascode.
* NCASB is made in the bias block, so a cascode here would let both sit
* at zero current with IREF on.
XnfM1     IBIAS    NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58                            $ long L holds the Vds error near 1%

* ----------------------------------------------------------------------------
* PMOS offset units, three a side
* ----------------------------------------------------------------------------
* Sub-unit 1 of every unit feeds the output in both ranges, through a swap
* pair that CHOP turns. Sub-units 2 to 4 share one steering stage (own side,
* other side, dump) and go to dump when RANGE is low. A unit on its own side
* while CHOP is low is on the other while it is high, and its partner of
* the same kind takes its place, so the nominal sums stay the same. Note
* that dump has no other path, so it settles wherever the parked PMOS and
* NMOS currents balance, and one side of it may sit in triode.

* PMOS unit PP1
Xpp1M1    pp1_s1   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58                            $ 300 um2, 3x the matching area for 1/f
Xpp1C1    pp1_lo   PCASB    pp1_s1   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58                             $ lvt, Vt of pfet_01v8 leaves no room
Xpp1M2    pp1_s2   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpp1C2    pp1_hi   PCASB    pp1_s2   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp1M3    pp1_s3   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpp1C3    pp1_hi   PCASB    pp1_s3   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp1M4    pp1_s4   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpp1C4    pp1_hi   PCASB    pp1_s4   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp1S1H   XP       CHOP     pp1_lo   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58                             $ lvt, 25 mV at 2.5 uA and 1.62 V
Xpp1S1S   XM       chop_n   pp1_lo   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp1SH    XP       home_n   pp1_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58                             $ lvt, 70 mV at 7.5 uA and 1.62 V
Xpp1SS    XM       swap_n   pp1_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp1SD    dump     RANGE    pp1_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58

* PMOS unit PM1
Xpm1M1    pm1_s1   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpm1C1    pm1_lo   PCASB    pm1_s1   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm1M2    pm1_s2   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpm1C2    pm1_hi   PCASB    pm1_s2   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm1M3    pm1_s3   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpm1C3    pm1_hi   PCASB    pm1_s3   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm1M4    pm1_s4   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpm1C4    pm1_hi   PCASB    pm1_s4   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm1S1H   XM       CHOP     pm1_lo   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm1S1S   XP       chop_n   pm1_lo   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm1SH    XM       home_n   pm1_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm1SS    XP       swap_n   pm1_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm1SD    dump     RANGE    pm1_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58

* PMOS unit PP2
Xpp2M1    pp2_s1   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpp2C1    pp2_lo   PCASB    pp2_s1   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp2M2    pp2_s2   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpp2C2    pp2_hi   PCASB    pp2_s2   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp2M3    pp2_s3   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpp2C3    pp2_hi   PCASB    pp2_s3   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp2M4    pp2_s4   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpp2C4    pp2_hi   PCASB    pp2_s4   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp2S1H   XP       CHOP     pp2_lo   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp2S1S   XM       chop_n   pp2_lo   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp2SH    XP       home_n   pp2_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp2SS    XM       swap_n   pp2_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp2SD    dump     RANGE    pp2_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58

* PMOS unit PM2
Xpm2M1    pm2_s1   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpm2C1    pm2_lo   PCASB    pm2_s1   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm2M2    pm2_s2   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpm2C2    pm2_hi   PCASB    pm2_s2   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm2M3    pm2_s3   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpm2C3    pm2_hi   PCASB    pm2_s3   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm2M4    pm2_s4   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpm2C4    pm2_hi   PCASB    pm2_s4   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm2S1H   XM       CHOP     pm2_lo   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm2S1S   XP       chop_n   pm2_lo   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm2SH    XM       home_n   pm2_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm2SS    XP       swap_n   pm2_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm2SD    dump     RANGE    pm2_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58

* PMOS unit PP3
Xpp3M1    pp3_s1   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpp3C1    pp3_lo   PCASB    pp3_s1   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp3M2    pp3_s2   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpp3C2    pp3_hi   PCASB    pp3_s2   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp3M3    pp3_s3   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpp3C3    pp3_hi   PCASB    pp3_s3   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp3M4    pp3_s4   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpp3C4    pp3_hi   PCASB    pp3_s4   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp3S1H   XP       CHOP     pp3_lo   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp3S1S   XM       chop_n   pp3_lo   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp3SH    XP       home_n   pp3_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp3SS    XM       swap_n   pp3_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpp3SD    dump     RANGE    pp3_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58

* PMOS unit PM3
Xpm3M1    pm3_s1   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpm3C1    pm3_lo   PCASB    pm3_s1   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm3M2    pm3_s2   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpm3C2    pm3_hi   PCASB    pm3_s2   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm3M3    pm3_s3   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpm3C3    pm3_hi   PCASB    pm3_s3   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm3M4    pm3_s4   PREF     VDD      VDD  sky130_fd_pr__pfet_01v8      W=20    L=15    ad=5.8   as=5.8   pd=40.58  ps=40.58
Xpm3C4    pm3_hi   PCASB    pm3_s4   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm3S1H   XM       CHOP     pm3_lo   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm3S1S   XP       chop_n   pm3_lo   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm3SH    XM       home_n   pm3_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm3SS    XP       swap_n   pm3_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xpm3SD    dump     RANGE    pm3_hi   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* NMOS base units, two a side
* ----------------------------------------------------------------------------

* NMOS unit NP1
Xnp1M1    np1_s1   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58                            $ 160 um2 for matching and 1/f
Xnp1C1    np1_lo   NCASB    np1_s1   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58                             $ low Vov for headroom
Xnp1M2    np1_s2   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnp1C2    np1_hi   NCASB    np1_s2   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp1M3    np1_s3   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnp1C3    np1_hi   NCASB    np1_s3   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp1M4    np1_s4   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnp1C4    np1_hi   NCASB    np1_s4   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp1S1H   XP       chop_n   np1_lo   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58                             $ lvt, 12 mV at 2.5 uA and 1.62 V
Xnp1S1S   XM       CHOP     np1_lo   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp1SH    XP       home     np1_hi   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58                             $ lvt, 35 mV at 7.5 uA and 1.62 V
Xnp1SS    XM       swap     np1_hi   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp1SD    dump     range_n  np1_hi   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58

* NMOS unit NM1
Xnm1M1    nm1_s1   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnm1C1    nm1_lo   NCASB    nm1_s1   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm1M2    nm1_s2   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnm1C2    nm1_hi   NCASB    nm1_s2   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm1M3    nm1_s3   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnm1C3    nm1_hi   NCASB    nm1_s3   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm1M4    nm1_s4   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnm1C4    nm1_hi   NCASB    nm1_s4   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm1S1H   XM       chop_n   nm1_lo   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm1S1S   XP       CHOP     nm1_lo   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm1SH    XM       home     nm1_hi   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm1SS    XP       swap     nm1_hi   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm1SD    dump     range_n  nm1_hi   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58

* NMOS unit NP2
Xnp2M1    np2_s1   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnp2C1    np2_lo   NCASB    np2_s1   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp2M2    np2_s2   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnp2C2    np2_hi   NCASB    np2_s2   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp2M3    np2_s3   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnp2C3    np2_hi   NCASB    np2_s3   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp2M4    np2_s4   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnp2C4    np2_hi   NCASB    np2_s4   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp2S1H   XP       chop_n   np2_lo   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp2S1S   XM       CHOP     np2_lo   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp2SH    XP       home     np2_hi   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp2SS    XM       swap     np2_hi   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnp2SD    dump     range_n  np2_hi   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58

* NMOS unit NM2
Xnm2M1    nm2_s1   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnm2C1    nm2_lo   NCASB    nm2_s1   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm2M2    nm2_s2   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnm2C2    nm2_hi   NCASB    nm2_s2   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm2M3    nm2_s3   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnm2C3    nm2_hi   NCASB    nm2_s3   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm2M4    nm2_s4   NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xnm2C4    nm2_hi   NCASB    nm2_s4   VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm2S1H   XM       chop_n   nm2_lo   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm2S1S   XP       CHOP     nm2_lo   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm2SH    XM       home     nm2_hi   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm2SS    XP       swap     nm2_hi   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnm2SD    dump     range_n  nm2_hi   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Steered NMOS units A and B
* ----------------------------------------------------------------------------

* NMOS unit NA
XnaM1     na_s1    NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
XnaC1     unit_a   NCASB    na_s1    VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
XnaM2     na_s2    NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
XnaC2     na_hi    NCASB    na_s2    VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
XnaM3     na_s3    NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
XnaC3     na_hi    NCASB    na_s3    VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
XnaM4     na_s4    NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
XnaC4     na_hi    NCASB    na_s4    VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
XnaSO     unit_a   RANGE    na_hi    VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
XnaSD     dump     range_n  na_hi    VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58

* NMOS unit NB
XnbM1     nb_s1    NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
XnbC1     unit_b   NCASB    nb_s1    VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
XnbM2     nb_s2    NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
XnbC2     nb_hi    NCASB    nb_s2    VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
XnbM3     nb_s3    NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
XnbC3     nb_hi    NCASB    nb_s3    VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
XnbM4     nb_s4    NREF     VSS      VSS  sky130_fd_pr__nfet_01v8      W=8     L=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
XnbC4     nb_hi    NCASB    nb_s4    VSS  sky130_fd_pr__nfet_01v8      W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58
XnbSO     unit_b   RANGE    nb_hi    VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
XnbSD     dump     range_n  nb_hi    VSS  sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58

* Keys
XkeyAP    XP       KAP      unit_a   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58                             $ lvt, 30 mV at 10 uA and 1.62 V
XkeyAM    XM       KAM      unit_a   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
XkeyBP    XP       KBP      unit_b   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
XkeyBM    XM       KBM      unit_b   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58

.ends dac_array
