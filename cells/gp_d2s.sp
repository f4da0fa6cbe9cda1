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
xinp pair INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 um2 for offset
xinn diode INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 um2 for offset

* mirror load
xdiode diode diode VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
xmirror pair diode VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching

* local RDY inverter, small logic devices
xholdp hold RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdn hold RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverter, held low until RDY. The pair node only reaches about 1.2 V,
* so the long PMOS and wider NMOS pull the threshold down to about 0.6 V.
xenable gate hold VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, adds little to the stack
xpullup CK pair gate VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the threshold
xpulldown CK pair VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against the PMOS
xhold CK hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds CK low

.ends
