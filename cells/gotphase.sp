* gotphase upper levels

* Oscillator
* Estimated wire loads sit on every net between blocks, equal on rotated twins.
* The PMOS gate lines VBT and VBP run beside VDD, because their capacitance
* to VSS turns supply ripple into gate-source ripple.
.subckt gp_oscillator VDD VSS IREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENB VBP VBL RDY O0P O0N O1P O1N O2P O2N O3P O3N
xbias VDD VSS IREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENB VBT VBP ISW gp_bias
xreplica VDD VSS VBT VBP ISW ENB VBL VW RDY VREP VREP gp_replica_bias
xring VDD VSS VBT VBL VW RDY O0P O0N O1P O1N O2P O2N O3P O3N gp_ring
cvbt VBT VDD 20f
cvbp VBP VDD 20f
cisw ISW VSS 5f
crdy RDY VSS 5f
cenb ENB VSS 10f
cvbl VBL VSS 5f
cvw VW VSS 5f
co0p O0P VSS 5f
co0n O0N VSS 5f
co1p O1P VSS 5f
co1n O1N VSS 5f
co2p O2P VSS 5f
co2n O2N VSS 5f
co3p O3P VSS 5f
co3n O3N VSS 5f
.ends gp_oscillator

* Macro
.subckt gotphase VDD VSS IREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
xosc VDD VSS IREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENB VBP VBL RDY O0P O0N O1P O1N O2P O2N O3P O3N gp_oscillator

* Converters, one per clock phase
* Every clock is held low until RDY, because the ring's outputs all sit at
* VSS until the tails come up and would put every CK high at once.
xck0 VDD VSS VBP RDY O0P O0N CK0 gp_d2s
xck90 VDD VSS VBP RDY O2P O2N CK90 gp_d2s
xck180 VDD VSS VBP RDY O0N O0P CK180 gp_d2s
xck270 VDD VSS VBP RDY O2N O2P CK270 gp_d2s
cck0 CK0 VSS 5f
cck90 CK90 VSS 5f
cck180 CK180 VSS 5f
cck270 CK270 VSS 5f

* Divider
xlatches VDD VSS CK0 CK90 CK180 CK270 Q0 Q1 Q2 Q3 QB0 QB1 QB2 QB3 RDY gp_latch_ring
cq0 Q0 VSS 5f
cq1 Q1 VSS 5f
cq2 Q2 VSS 5f
cq3 Q3 VSS 5f
cqb0 QB0 VSS 5f
cqb1 QB1 VSS 5f
cqb2 QB2 VSS 5f
cqb3 QB3 VSS 5f

* Phase buffers
xbuf0 VDD VSS Q0 PH0 gp_buffer
xbuf1 VDD VSS Q1 PH1 gp_buffer
xbuf2 VDD VSS Q2 PH2 gp_buffer
xbuf3 VDD VSS Q3 PH3 gp_buffer
xbuf4 VDD VSS QB0 PH4 gp_buffer
xbuf5 VDD VSS QB1 PH5 gp_buffer
xbuf6 VDD VSS QB2 PH6 gp_buffer
xbuf7 VDD VSS QB3 PH7 gp_buffer
cph0 PH0 VSS 5f
cph1 PH1 VSS 5f
cph2 PH2 VSS 5f
cph3 PH3 VSS 5f
cph4 PH4 VSS 5f
cph5 PH5 VSS 5f
cph6 PH6 VSS 5f
cph7 PH7 VSS 5f
.ends gotphase
