* Differential to CMOS converter

.subckt gp_d2s VDD VSS VBP RDY INP INN CK

* tail, five 1 uA units on VBP
xtail1 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xtail2 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xtail3 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xtail4 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xtail5 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit

* Input pair in its own n-well on the tail. This removes the body effect and
* leaves about 0.46 V across the tail at ss_n40C_1v62.
xinp pair INP tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 um2, as large as the ring's load allows
xinn diode INN tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 um2, as large as the ring's load allows

* Mirror load, degenerated. The lvt devices leave room for about 0.13 V
* across each resistor, which cuts the mirror's current mismatch about three
* times, and the CK edge is timed by that current.
xdiode diode diode srcd VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2, small gate load keeps the mirror fast
xmirror pair diode srcm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2, small gate load keeps the mirror fast
xdegd srcd VSS VSS sky130_fd_pr__res_high_po w=0.69 l=110 $ about 52 kOhm
xdegm srcm VSS VSS sky130_fd_pr__res_high_po w=0.69 l=110 $ about 52 kOhm

* local RDY inverter, small logic devices
xholdp hold RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdn hold RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* First inverter. It loads the pair node little, and its threshold sits near
* the mirror's diode voltage at every corner, so the pair stays in its
* high-gain region when CK switches.
xsensep sharp pair VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the current while the pair node sits near 1 V
xsensen sharp pair VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* second inverter
xbufp drive sharp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn drive sharp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output NOR, held low until RDY
xenable gate hold VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, stacked with the pull-up
xpullup CK drive gate VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast CK rise into the latch feet
xpulldown CK drive VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold CK hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds CK low

.ends
