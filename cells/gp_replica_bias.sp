* gp_replica_bias swing control

.subckt gp_replica_bias VDD VSS VBT VBP ISW ENB VBL RDY VREP VFB
* Set VREF from ISW
xrsw ISW VSS VSS sky130_fd_pr__res_high_po w=0.69 l=275 $ 0.65 V at 5.0 uA

* Replicate the on side of a ring stage
xtail csr VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as a ring tail
xin VREP VSS csr VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the ring pair, gate at VSS takes the whole tail
xdioa VREP VREP ndio VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ring load
xdiob ndio VREP VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ring load
xvbla VREP VBL nvbl VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ring load
xvblb nvbl VBL VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ring load
xhold VREP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the held-off ring clamp

* Amplify VFB against VREF
xota1 cso VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit
xota2 cso VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit
xfb mir VFB cso cso sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt in its own well keeps the OTA tail saturated at 1.62 V
xref vx ISW cso cso sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xfb
xmir mir mir VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching
xout vx mir VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmir
xcomp vz VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dominant pole
xzero vx vz VSS sky130_fd_pr__res_high_po w=0.69 l=100 $ about 47 kOhm, a zero near 3 MHz holds the phase margin at ff

* Shift up into VBL
* The follower lifts VBL one source-gate voltage above the OTA output, so
* the OTA pair stays saturated with VBL near 1 V.
xfol VSS vx VBL VBL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt in its own well, wide for a low source-gate voltage
xfolb1 VBL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit
xfolb2 VBL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit, VBL rises at 2 V/us into the ring gates

* Clamp VBL while disabled
xclamp VBL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the 1 uA follower bias
xclampx vx ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the 2 uA OTA output

* Precharge the ready node while disabled, small logic devices
xenp en ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn en ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre det en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Detect a settled loop
* The balance device copies the OTA mirror, which carries most of its share
* only once VREP has come within a few tens of mV of VREF. The VBL device in
* series blocks the state at enable in which VREF rises ahead of VREP.
xdref det VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of a VBP unit
xdvbl det VBL stk VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard Vt, off until VBL is near its final value
xdbal stk mir VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.6 of the mirror, trips at about 0.4 of the balanced current

* Buffer RDY, small logic devices
xrp RDY det VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn RDY det VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends gp_replica_bias
