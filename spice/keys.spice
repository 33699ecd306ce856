* ============================================================================
* keys.spice   output decode, unit rotation and DAC key drivers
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
* to each side, A to XP while T is low.
xsap   tqb  OUTP nz   VSS VSS VDD VDD kap0 sky130_fd_sc_hd__mux2_1
xsam   tqb  OUTP nz   VSS VSS VDD VDD kam0 sky130_fd_sc_hd__mux2i_1
xsbp   tq   OUTP nz   VSS VSS VDD VDD kbp0 sky130_fd_sc_hd__mux2_1
xsbm   tq   OUTP nz   VSS VSS VDD VDD kbm0 sky130_fd_sc_hd__mux2i_1

* key drivers
* Equal buffers on both phases keep the two key edges of a unit together.
xbap   kap0           VSS VSS VDD VDD KAP  sky130_fd_sc_hd__buf_2
xbam   kam0           VSS VSS VDD VDD KAM  sky130_fd_sc_hd__buf_2
xbbp   kbp0           VSS VSS VDD VDD KBP  sky130_fd_sc_hd__buf_2
xbbm   kbm0           VSS VSS VDD VDD KBM  sky130_fd_sc_hd__buf_2

* output drivers
xo0    nz             VSS VSS VDD VDD D0   sky130_fd_sc_hd__buf_2
xo1    neg            VSS VSS VDD VDD D1   sky130_fd_sc_hd__buf_2
.ends keys
