* ============================================================================
* keys.spice   output decode, unit rotation and the code register
* ============================================================================
.subckt keys VDD VSS CLK RST_N OUTP OUTM D1 D0 KAP KAM KBP KBM

* decode
xd0    OUTP OUTM      VSS VSS VDD VDD nz   sky130_fd_sc_hd__xor2_1
xd1    OUTP OUTM      VSS VSS VDD VDD neg  sky130_fd_sc_hd__nor2b_1

* rotation flip-flop
* T toggles on every zero code, so units A and B take turns on XP and the
* mismatch between them is shaped instead of adding a mid-level error.
xtn    tq   nz        VSS VSS VDD VDD tnext sky130_fd_sc_hd__xnor2_1
xt     CLK  tnext RST_N VSS VSS VDD VDD tq tqb sky130_fd_sc_hd__dfrbp_1

* key select
* A code of +1 steers both units to XP and -1 both to XM; a zero sends one
* to each side, A to XP while T is low. kap0 is the next KAP and kam0 its
* inverse, and likewise for B.
xsap   tqb  OUTP nz   VSS VSS VDD VDD kap0 sky130_fd_sc_hd__mux2_1
xsam   tqb  OUTP nz   VSS VSS VDD VDD kam0 sky130_fd_sc_hd__mux2i_1
xsbp   tq   OUTP nz   VSS VSS VDD VDD kbp0 sky130_fd_sc_hd__mux2_1
xsbm   tq   OUTP nz   VSS VSS VDD VDD kbm0 sky130_fd_sc_hd__mux2i_1

* ----------------------------------------------------------------------------
* Code register
* ----------------------------------------------------------------------------
* D1, D0 and the four keys come from six identical flip-flops on one clock,
* so the DAC and the count change together at the rising edge and never in
* between. A sampler that resolves late moves only the next code. The keys
* are taken from Q_N, each flop loading the inverse of its key, so that
* reset turns all four keys on and A and B each split between XP and XM.
xrap   CLK  kam0 RST_N VSS VSS VDD VDD kapq KAP sky130_fd_sc_hd__dfrbp_2
xram   CLK  kap0 RST_N VSS VSS VDD VDD kamq KAM sky130_fd_sc_hd__dfrbp_2
xrbp   CLK  kbm0 RST_N VSS VSS VDD VDD kbpq KBP sky130_fd_sc_hd__dfrbp_2
xrbm   CLK  kbp0 RST_N VSS VSS VDD VDD kbmq KBM sky130_fd_sc_hd__dfrbp_2
xr0    CLK  nz   RST_N VSS VSS VDD VDD D0   d0b sky130_fd_sc_hd__dfrbp_2
xr1    CLK  neg  RST_N VSS VSS VDD VDD D1   d1b sky130_fd_sc_hd__dfrbp_2
.ends keys
