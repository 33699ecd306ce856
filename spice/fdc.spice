* ============================================================================
* fdc.spice   frequency-to-digital converter of one ICO
* ============================================================================
.subckt fdc VDD VSS CLK RST_N ICO OUT

* input squarer
* Restores full-swing edges from the ring's slow output before the sampler.
xsq    ICO    VSS VSS VDD VDD icob  sky130_fd_sc_hd__inv_1

* sample and delay
xs1    CLK icob  RST_N VSS VSS VDD VDD s1  sky130_fd_sc_hd__dfrtp_1
xs2    CLK s1    RST_N VSS VSS VDD VDD s2  sky130_fd_sc_hd__dfrtp_1

* change detector
* The first sampler may resolve late on a close edge; the count still adds
* up, because the XOR of successive samples sums to the number of changes.
xdet   s1  s2    VSS VSS VDD VDD OUT sky130_fd_sc_hd__xor2_1
.ends fdc
