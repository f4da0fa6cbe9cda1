* gp_ring four-stage ring

.subckt gp_ring VDD VSS VBT VBL VW RDY O0P O0N O1P O1N O2P O2N O3P O3N
* Invert RDY for the start clamps, small logic devices
* O0P and O2P are clamped low until RDY. A clamp on O0P alone leaves a loop
* through O0N that still oscillates at low gain, while the second clamp keeps
* stage 3 fully switched so the ring rests.
xrdyp rdyb RDY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdyn rdyb RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Steer stage 0, fed crossed from stage 3
* The pair wells sit on VW, which the replica cell holds a little above every
* tail node and independent of VDD. On VDD their gate-to-well capacitance
* moved the frequency 3.7% over the supply range.
xtail0 cs0 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same device as the VBT reference
xinp0 O0N O3N cs0 VW sky130_fd_pr__pfet_01v8_lvt w=16 l=1.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 27 um2 for matching, W/L kept for the tail headroom at 1.62 V
xinn0 O0P O3P cs0 VW sky130_fd_pr__pfet_01v8_lvt w=16 l=1.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdioa0p O0P O0P ndio0p VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native symmetric load, linear over the swing
xdiob0p ndio0p O0P VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack keeps VBL inside the OTA output range at every corner and code
xvbla0p O0P VBL nvbl0p VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvblb0p nvbl0p VBL VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold0p O0P rdyb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start clamp, sinks the whole tail near VSS
xdioa0n O0N O0N ndio0n VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiob0n ndio0n O0N VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbla0n O0N VBL nvbl0n VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvblb0n nvbl0n VBL VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold0n O0N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held off, loads every output alike

* Steer stage 1, sized as stage 0
xtail1 cs1 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp1 O1N O0P cs1 VW sky130_fd_pr__pfet_01v8_lvt w=16 l=1.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn1 O1P O0N cs1 VW sky130_fd_pr__pfet_01v8_lvt w=16 l=1.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdioa1p O1P O1P ndio1p VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiob1p ndio1p O1P VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbla1p O1P VBL nvbl1p VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvblb1p nvbl1p VBL VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold1p O1P VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdioa1n O1N O1N ndio1n VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiob1n ndio1n O1N VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbla1n O1N VBL nvbl1n VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvblb1n nvbl1n VBL VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold1n O1N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Steer stage 2, sized as stage 0
xtail2 cs2 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp2 O2N O1P cs2 VW sky130_fd_pr__pfet_01v8_lvt w=16 l=1.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn2 O2P O1N cs2 VW sky130_fd_pr__pfet_01v8_lvt w=16 l=1.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdioa2p O2P O2P ndio2p VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiob2p ndio2p O2P VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbla2p O2P VBL nvbl2p VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvblb2p nvbl2p VBL VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold2p O2P rdyb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdioa2n O2N O2N ndio2n VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiob2n ndio2n O2N VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbla2n O2N VBL nvbl2n VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvblb2n nvbl2n VBL VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold2n O2N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Steer stage 3, sized as stage 0
xtail3 cs3 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp3 O3N O2P cs3 VW sky130_fd_pr__pfet_01v8_lvt w=16 l=1.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn3 O3P O2N cs3 VW sky130_fd_pr__pfet_01v8_lvt w=16 l=1.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdioa3p O3P O3P ndio3p VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiob3p ndio3p O3P VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbla3p O3P VBL nvbl3p VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvblb3p nvbl3p VBL VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold3p O3P VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdioa3n O3N O3N ndio3n VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiob3n ndio3n O3N VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbla3n O3N VBL nvbl3n VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvblb3n nvbl3n VBL VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold3n O3N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gp_ring
