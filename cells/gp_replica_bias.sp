* gp_replica_bias swing control

.subckt gp_replica_bias VDD VSS VBT VBP ISW ENB VBL VW RDY VREP VFB
* Set VREF from ISW
xrsw ISW VSS VSS sky130_fd_pr__res_high_po w=0.69 l=322 $ about 0.76 V at 5.0 uA and 27 C, centres the trim with the drawn ring's track capacitance

* Replicate the on side of a ring stage
xtail csr VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as a ring tail
xin VREP VSS csr VW sky130_fd_pr__pfet_01v8_lvt w=16 l=1.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the ring pair, gate at VSS takes the whole tail
xdioa VREP VREP ndio VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ring load
xdiob ndio VREP VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ring load
xvbla VREP VBL nvbl VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ring load
xvblb nvbl VBL VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ring load
xhold VREP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the held-off ring clamp

* Bias the pair wells
* A standard-Vt follower holds VW 0.1 to 0.3 V above the tail nodes at every
* corner, whatever the supply. On VDD the wells moved the frequency 3.7% over
* the supply range. On the tail level they were forward biased by the tail
* ripple, and their 0.45 pF sat on VREP.
xwsrc VW VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit
xwell VSS VSS VW VW sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, about 1.08 V at tt

* Bias the OTA tail
xbnp vbn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit
xbnd vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnoff vbn ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tail off while disabled
xota1 ota vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit, two pay for the output mirrors' branches
xota2 ota vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Add a third tail unit until RDY
* It charges VBL as fast as the first OTA's three units did, and costs no
* current once RDY is high. Taking it away cuts the ready detector's copy
* current by a third, which the hysteresis below more than makes up, so det
* keeps falling at RDY.
xota3 ota3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit
xotasw ota rdyb ota3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, closed while RDY is low

* Amplify VFB against VREF into VBL
* Both pair drains sit on PMOS diodes, and VBL is driven by a PMOS copy of the
* VFB side against an NMOS copy of the VREF side. VBL then swings from about
* 0.15 V to 0.2 V under VDD. Taken straight from the VREF side's drain it
* stopped near VREF less the native threshold (0.58 to 0.63 V), above the
* 0.29 V that code 0 needs with fast transistors and high resistors at -40 C.
xfb mira VFB ota VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 um2 for offset, native so the tail keeps 0.3 V at the lowest VREF
xref mirb ISW ota VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xfb
xmira mira mira VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt at W/L 4, near weak inversion, and short so the mirror pole stays near 15 MHz
xoutp VBL mira VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmira, low vdsat lets VBL reach 1.45 V at 1.62 V
xmirb mirb mirb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps xref saturated, l as xmira so their drain-voltage errors cancel over the supply
xcopb mirn mirb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmirb
xmirn mirn mirn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=4 against the output's drain swing, small for a pole near 20 MHz
xoutn VBL mirn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmirn, holds its current down to about 0.15 V
xcomp vz VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ dominant pole, 0.88 pF for 60 degrees or more at codes 0 and 31
xzero VBL vz VSS sky130_fd_pr__res_high_po w=0.69 l=100 $ about 47 kOhm, a zero near 4 MHz

* Clamp VBL while disabled
xclamp VBL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Precharge the ready node while disabled, small logic devices
xenp en ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn en ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre det en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sense VBL against VSS
* The copy path below opens only once VBL has risen, which blocks the state at
* enable in which VREF rises ahead of VREP. VBL is sensed from VSS by a native
* device, because VBL can settle as low as 0.29 V.
xlref lvl VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of a VBP unit
xlvl lvl VBL VSS VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native, trips with VBL at about 0.1 to 0.25 V, under the 0.29 V that code 0 can need
xprl lvl en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokp vok lvl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokn vok lvl VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Detect a settled loop
* A third input device on VREF shares the tail, and takes more than the
* eighth unit that holds det high only once VREP has come within about 100 mV
* of VREF. Half of that unit is cut off at RDY, so det then falls through the
* RDY buffer's threshold instead of hanging on the ring's ripple, and RDY
* falls again only when the copy device's share drops under a sixteenth unit.
xdref det VBP dref VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ with xdrefs, a sixteenth of a VBP unit; two l=8 halves keep every p-diffusion near a tap
xdrefs dref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdhys hys VBP dhys VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ with xdhyss, a sixteenth of a VBP unit, cut off from RDY on
xdhyss dhys VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdhsw det RDY hys VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, open while RDY is high
xdvbl det vok stk VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, closed once VBL has risen
xdcopy stk ISW ota VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xref, trips at about a fifth of its balanced current

* Square up det
* det can fall through mid-supply over hundreds of nanoseconds, and a plain
* inverter then left RDY between the logic levels long enough for the eight
* local RDY inverters to release at different times. det settles only as low
* as the OTA tail allows (about 0.5 V at ss_n40C_1v62), so a strong lvt
* pull-up lifts the falling trip point clear of it.
xstp trip det VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, the standard device at ss_n40C_1v62 left the falling trip at 0.54 V
xstn2 trip det sn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstn1 sn det VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstfb sn trip VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback, raises the rising trip point

* Drive RDY
xrdyp rdyb trip VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ l=0.18 against hot leakage
xrdyn rdyb trip VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrp RDY rdyb VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ eight local inverters and the ring clamps; off while disabled, so l=0.18, where l=0.15 leaked about 1 uA at ff, 125 C and 1.98 V
xrn RDY rdyb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gp_replica_bias
