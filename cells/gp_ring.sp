* gp_ring four-stage ring

.subckt gp_ring VDD VSS VBT VBL RDY O0P O0N O1P O1N O2P O2N O3P O3N
* Invert RDY for the start clamps, small logic devices
* O0P and O2P are clamped low until RDY. A clamp on O0P alone leaves a loop
* through O0N that still oscillates at low gain, while the second clamp keeps
* stage 3 fully switched so the ring rests.
xrdyp rdyb RDY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdyn rdyb RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Steer stage 0, fed crossed from stage 3
xtail0 cs0 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same device as the VBT reference
xinp0 O0N O3N cs0 cs0 sky130_fd_pr__pfet_01v8_lvt w=10 l=1.1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for tail headroom at 1.62 V, 11 um2 for matching
xinn0 O0P O3P cs0 cs0 sky130_fd_pr__pfet_01v8_lvt w=10 l=1.1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdio0p O0P O0P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=5.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the diode current at VSW below ITAIL over corners, 11 um2
xvbl0p O0P VBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 0.08 for a large overdrive, narrows the spread of f over corners
xcap0p O0P VDD O0P VSS sky130_fd_pr__nfet_01v8 w=4 l=1.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ centres the trim range over the corners, channel inverted over the swing
xhold0p O0P rdyb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start clamp, sinks the whole tail near VSS
xdio0n O0N O0N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=5.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbl0n O0N VBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap0n O0N VDD O0N VSS sky130_fd_pr__nfet_01v8 w=4 l=1.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold0n O0N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held off, loads every output alike

* Steer stage 1, sized as stage 0
xtail1 cs1 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp1 O1N O0P cs1 cs1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1.1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn1 O1P O0N cs1 cs1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1.1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdio1p O1P O1P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=5.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbl1p O1P VBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap1p O1P VDD O1P VSS sky130_fd_pr__nfet_01v8 w=4 l=1.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold1p O1P VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio1n O1N O1N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=5.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbl1n O1N VBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap1n O1N VDD O1N VSS sky130_fd_pr__nfet_01v8 w=4 l=1.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold1n O1N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Steer stage 2, sized as stage 0
xtail2 cs2 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp2 O2N O1P cs2 cs2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1.1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn2 O2P O1N cs2 cs2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1.1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdio2p O2P O2P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=5.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbl2p O2P VBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap2p O2P VDD O2P VSS sky130_fd_pr__nfet_01v8 w=4 l=1.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold2p O2P rdyb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio2n O2N O2N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=5.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbl2n O2N VBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap2n O2N VDD O2N VSS sky130_fd_pr__nfet_01v8 w=4 l=1.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold2n O2N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Steer stage 3, sized as stage 0
xtail3 cs3 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp3 O3N O2P cs3 cs3 sky130_fd_pr__pfet_01v8_lvt w=10 l=1.1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn3 O3P O2N cs3 cs3 sky130_fd_pr__pfet_01v8_lvt w=10 l=1.1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdio3p O3P O3P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=5.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbl3p O3P VBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap3p O3P VDD O3P VSS sky130_fd_pr__nfet_01v8 w=4 l=1.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold3p O3P VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio3n O3N O3N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=5.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbl3n O3N VBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap3n O3N VDD O3N VSS sky130_fd_pr__nfet_01v8 w=4 l=1.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold3n O3N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gp_ring
