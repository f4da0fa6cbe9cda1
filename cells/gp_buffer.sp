* Phase buffer

.subckt gp_buffer VDD VSS A Y

* Both PMOS are l=0.18. At l=0.15 an off PMOS leaks about 220 nA/um at
* ff, 125 C and 1.98 V, and the eight buffers alone drew 5.2 uA while disabled.
* The widths grow 1.25 times to keep the drive at ss and -40 C.

* input inverter
xp1 mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.18 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ small, light load on the latch
xn1 mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, light load on the latch

* output inverter
xp2 Y mid VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.18 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 4x, 0.6 ns rise into 200 fF at ss
xn2 Y mid VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 4x, 0.4 ns fall into 200 fF at ss

.ends
