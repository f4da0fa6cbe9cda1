* Differential to CMOS converter

.subckt gp_d2s VDD VSS VBP RDY INP INN CK

* tail, three 1 uA units on VBP
xtail1 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xtail2 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xtail3 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit

* Input pair, wells on VDD. Body effect lifts the pair node's high level at
* fast and hot corners (1.05 V at fs_125C_1v62, 0.93 V with the wells on the
* tail), and the tail still keeps about 0.1 V above saturation at the
* crossing at ss_n40C_1v62.
xinp pair INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 um2, a larger pair slows the ring
xinn diode INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 um2, a larger pair slows the ring

* Mirror load, degenerated. About 0.15 V across each resistor cuts the
* mirror's share of the delay mismatch to about a quarter. The diode then
* sits near 0.9 V, which still leaves the pair 0.36 V at ss_n40C_1v62.
xdiode diode diode sdiode VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2, smaller matches worse at tt
xmirror pair diode smirror VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2, smaller matches worse at tt
xrdiode sdiode VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 93 kOhm
xrmirror smirror VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 93 kOhm

* local RDY inverter, small logic devices
xholdp hold RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdn hold RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output NOR on the pair node, held low until RDY. It drives the latch ring's
* CK track (about 60 fF) straight from the pair node, so the CK edge stays a
* few nanoseconds long and its current follows the pair node smoothly. Do not
* add a gain stage: a sharper edge is only timed to the nearest 1 ns step of
* the phases testbench.
xenable gate hold VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, adds little to the stack
xpullup CK pair gate VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4.7 ns CK rise at tt, threshold sigma 6.4 mV
xpulldown CK pair VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ against the PMOS, threshold about 0.6 V
xhold CK hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds CK low

.ends
