* Phase buffer

.subckt gp_buffer VDD VSS A Y

* input inverter
xp1 mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, light load on the latch
xn1 mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, light load on the latch

* output inverter
xp2 Y mid VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4x, 0.6 ns rise into 200 fF at ss
xn2 Y mid VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 4x, 0.4 ns fall into 200 fF at ss

.ends
