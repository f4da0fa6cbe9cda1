* gp_bias bias and trim bank

.subckt gp_bias VDD VSS IREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENB VBT VBP ISW

* invert the enable
xmenbp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ENB also drives about ten gates outside
xmenbn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmenip ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ internal enable, light load
xmenin ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* take IREF into a cascoded diode
* The drop across rref biases the cascode gates, so every unit sink sees the same drain voltage.
xmshunt IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pin near VSS while disabled
xrref IREF GN VSS sky130_fd_pr__res_high_po w=0.35 l=15 $ about 0.16 V of unit drain headroom
xmrefc GN IREF NREF VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide cascode, low VGS for headroom
xmref0 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 100 nA unit, weak inversion for headroom; every copy of IREF uses it
xmref1 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref2 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref3 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref4 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref5 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref6 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref7 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref8 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref9 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref10 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref11 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref12 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref13 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref14 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref15 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref16 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref17 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref18 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref19 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref20 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref21 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref22 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref23 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref24 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref25 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref26 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref27 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref28 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref29 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref30 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref31 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref32 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref33 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref34 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref35 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref36 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref37 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref38 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref39 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref40 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref41 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref42 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref43 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref44 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref45 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref46 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref47 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref48 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref49 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref50 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref51 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref52 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref53 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref54 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref55 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref56 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref57 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref58 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref59 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref60 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref61 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref62 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref63 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref64 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref65 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref66 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref67 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref68 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref69 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref70 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref71 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref72 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref73 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref74 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref75 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref76 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref77 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref78 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref79 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref80 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref81 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref82 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref83 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref84 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref85 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref86 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref87 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref88 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref89 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref90 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref91 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref92 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref93 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref94 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref95 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref96 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref97 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref98 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref99 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* copy IREF into unit sinks for the ISW and VBP lines
xmisink0 NIS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmisink1 NIS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmisink2 NIS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmisink3 NIS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmisink4 NIS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmisink5 NIS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmisink6 NIS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmisink7 NIS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmisink8 NIS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmisink9 NIS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmisinkc VCI IREF NIS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascodes at the unit current density
xmvsink0 NVS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmvsink1 NVS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmvsink2 NVS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmvsink3 NVS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmvsink4 NVS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmvsink5 NVS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmvsink6 NVS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmvsink7 NVS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmvsink8 NVS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmvsink9 NVS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmvsinkc VBP IREF NVS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias VBP
xmvbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the converter and OTA tails
xmvbpoff VBP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, static pull-up

* cancel the supply ripple on VBP, as on VBT
xmvff VDD NVS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.1 pF, matches the line's capacitance to VSS

* sink the tail current from the VBT diode with NMOS units on GN
* The units are the IREF diode's own, so ITAIL is (44 + code) / 100 of IREF at
* every corner. Their sources are switched, so every unit keeps the same drop.
xmbases SB ENI VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ 0.5 um of switch per unit
xmbase0 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase1 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase2 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase3 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase4 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase5 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase6 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase7 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase8 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase9 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase10 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase11 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase12 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase13 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase14 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase15 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase16 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase17 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase18 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase19 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase20 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase21 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase22 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase23 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase24 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase25 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase26 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase27 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase28 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase29 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase30 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase31 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase32 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase33 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase34 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase35 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase36 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase37 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase38 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase39 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase40 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase41 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase42 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbase43 NB GN SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbasec VBT IREF NB VSS sky130_fd_pr__nfet_01v8 w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ 0.5 um per unit, the IREF cascode's current density

* switch bit 0 at the unit sources
xmt0p TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverters, static input
xmt0n TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu0p TS0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu0n TS0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms0 S0 TS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb0u0 N0 GN S0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb0c VBT IREF N0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch bit 1 at the unit sources
xmt1p TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1n TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu1p TS1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu1n TS1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1 S1 TS1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1u0 N1 GN S1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1u1 N1 GN S1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1c VBT IREF N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch bit 2 at the unit sources
xmt2p TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2n TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu2p TS2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu2n TS2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 S2 TS2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2u0 N2 GN S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u1 N2 GN S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u2 N2 GN S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u3 N2 GN S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2c VBT IREF N2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch bit 3 at the unit sources
xmt3p TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt3n TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu3p TS3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu3n TS3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3 S3 TS3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3u0 N3 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u1 N3 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u2 N3 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u3 N3 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u4 N3 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u5 N3 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u6 N3 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u7 N3 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3c VBT IREF N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch bit 4 at the unit sources
xmt4p TB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt4n TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu4p TS4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu4n TS4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4 S4 TS4 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb4u0 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u1 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u2 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u3 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u4 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u5 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u6 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u7 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u8 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u9 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u10 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u11 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u12 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u13 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u14 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u15 N4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4c VBT IREF N4 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* take the tail current from VDD
xmvbt VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as every ring tail
xmvbtoff VBT ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, static pull-up

* cancel the supply ripple on VBT
* Supply ripple drives a current through the capacitance from VBT to VSS
* (tracks and gates in the ring and replica, about 0.2 pF), and the diode
* turns it into gate-source ripple on every tail. A matching MOS capacitor from
* VDD into the base cascode's source takes the same current out of the sink.
xmtff VDD NB VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ about 0.2 pF, balanced between tt and ss_n40C_1v62

* mirror 1 uA into the ISW reference
xmiref0 NIR VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 100 nA unit, small for a fast line
xmiref1 NIR VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiref2 NIR VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiref3 NIR VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiref4 NIR VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiref5 NIR VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiref6 NIR VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiref7 NIR VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiref8 NIR VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiref9 NIR VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirefc VGI VCI NIR VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode at half the unit width
xricas VGI VCI VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 0.15 V of unit drain headroom
xmvgioff VGI ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, static pull-up

* source the IREF share of ISW
xmisw0 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw1 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw2 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw3 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw4 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw5 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw6 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw7 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw8 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw9 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw10 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw11 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw12 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw13 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw14 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw15 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw16 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw17 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw18 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw19 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw20 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw21 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw22 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmisw23 NISW VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiswc ISW VCI NISW VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.5 um of cascode per unit

* make the CTAT share from the c1 gate-source voltage over rctat
* The share is about 52% at 27 C, so VREF falls with temperature and holds the
* ring frequency, whose node capacitance rises with temperature. The share is
* set against frequency over -40 to 125 C at each process corner.
xrctat A VSS VSS sky130_fd_pr__res_high_po w=0.35 l=480 $ sets the CTAT current
xmc1 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for a steep VGS slope
xmc2 C B A VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source follower driving rctat
xmc3a C C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves room for c2 at 1.62 V
xmc3b C C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc4 B C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the c3 current biases c1
xmc5u0 NC C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.5 times the c3 current into ISW
xmc5u1 NC C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc5u2 NC C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc5u3 NC C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc5u4 NC C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc5u5 NC C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc5u6 NC C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc5c ISW VCI NC VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide and short for c5 drain headroom
xmcoff C ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, static pull-up
xmboff B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* kick the CTAT cell once after enable
* D is cleared while disabled and charged by c6 once the cell conducts, so the kick ends and draws no current.
xmc6 D C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as c3
xmdrst D ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, static
xmsb NSU D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak kick, a strong one overshoots and the cell falls back to zero
xmsa B ENB NSU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable gate of the kick

* slew VGI after enable
* Each line has a large gate load on a small feed current. A latched pull-down slews it and lets go once the detector conducts.
xmdeti DONEI VGI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit as the ISW line
xmrsti DONEI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmainvip SLEWI DONEI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmainvin SLEWI DONEI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmasti VGI SLEWI NSLEWI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmastxi NSLEWI ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slew VBP after enable
xmdetv DONEV VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fires near the VBP operating point
xmrstv DONEV ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmainvvp SLEWV DONEV VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmainvvn SLEWV DONEV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmastv VBP SLEWV NSLEWV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmastxv NSLEWV ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gp_bias
