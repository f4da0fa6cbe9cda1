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
xmref0 NREF GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 100 nA unit in weak inversion, the unit of every IREF copy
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
* every corner. Each bit unit is four devices, two in series twice over, for
* the matching of the code steps. The sources are switched, so every unit keeps
* the same drop.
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
xmb0u0a N0 GN M0a0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two series pairs of unit devices, four times the area of a base unit
xmb0u0b M0a0 GN S0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb0u0c N0 GN M0c0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb0u0d M0c0 GN S0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb0c VBT IREF N0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch bit 1 at the unit sources
xmt1p TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1n TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu1p TS1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu1n TS1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1 S1 TS1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1u0a N1 GN M1a0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1u0b M1a0 GN S1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1u0c N1 GN M1c0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1u0d M1c0 GN S1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1u1a N1 GN M1a1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1u1b M1a1 GN S1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1u1c N1 GN M1c1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1u1d M1c1 GN S1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1c VBT IREF N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch bit 2 at the unit sources
xmt2p TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2n TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu2p TS2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu2n TS2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 S2 TS2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2u0a N2 GN M2a0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u0b M2a0 GN S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u0c N2 GN M2c0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u0d M2c0 GN S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u1a N2 GN M2a1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u1b M2a1 GN S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u1c N2 GN M2c1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u1d M2c1 GN S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u2a N2 GN M2a2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u2b M2a2 GN S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u2c N2 GN M2c2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u2d M2c2 GN S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u3a N2 GN M2a3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u3b M2a3 GN S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u3c N2 GN M2c3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2u3d M2c3 GN S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2c VBT IREF N2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch bit 3 at the unit sources
xmt3p TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt3n TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu3p TS3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu3n TS3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3 S3 TS3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3u0a N3 GN M3a0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u0b M3a0 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u0c N3 GN M3c0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u0d M3c0 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u1a N3 GN M3a1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u1b M3a1 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u1c N3 GN M3c1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u1d M3c1 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u2a N3 GN M3a2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u2b M3a2 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u2c N3 GN M3c2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u2d M3c2 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u3a N3 GN M3a3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u3b M3a3 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u3c N3 GN M3c3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u3d M3c3 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u4a N3 GN M3a4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u4b M3a4 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u4c N3 GN M3c4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u4d M3c4 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u5a N3 GN M3a5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u5b M3a5 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u5c N3 GN M3c5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u5d M3c5 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u6a N3 GN M3a6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u6b M3a6 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u6c N3 GN M3c6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u6d M3c6 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u7a N3 GN M3a7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u7b M3a7 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u7c N3 GN M3c7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3u7d M3c7 GN S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb3c VBT IREF N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch bit 4 at the unit sources
xmt4p TB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt4n TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu4p TS4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu4n TS4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4 S4 TS4 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb4u0a N4 GN M4a0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u0b M4a0 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u0c N4 GN M4c0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u0d M4c0 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u1a N4 GN M4a1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u1b M4a1 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u1c N4 GN M4c1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u1d M4c1 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u2a N4 GN M4a2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u2b M4a2 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u2c N4 GN M4c2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u2d M4c2 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u3a N4 GN M4a3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u3b M4a3 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u3c N4 GN M4c3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u3d M4c3 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u4a N4 GN M4a4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u4b M4a4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u4c N4 GN M4c4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u4d M4c4 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u5a N4 GN M4a5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u5b M4a5 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u5c N4 GN M4c5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u5d M4c5 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u6a N4 GN M4a6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u6b M4a6 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u6c N4 GN M4c6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u6d M4c6 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u7a N4 GN M4a7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u7b M4a7 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u7c N4 GN M4c7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u7d M4c7 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u8a N4 GN M4a8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u8b M4a8 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u8c N4 GN M4c8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u8d M4c8 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u9a N4 GN M4a9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u9b M4a9 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u9c N4 GN M4c9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u9d M4c9 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u10a N4 GN M4a10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u10b M4a10 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u10c N4 GN M4c10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u10d M4c10 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u11a N4 GN M4a11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u11b M4a11 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u11c N4 GN M4c11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u11d M4c11 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u12a N4 GN M4a12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u12b M4a12 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u12c N4 GN M4c12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u12d M4c12 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u13a N4 GN M4a13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u13b M4a13 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u13c N4 GN M4c13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u13d M4c13 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u14a N4 GN M4a14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u14b M4a14 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u14c N4 GN M4c14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u14d M4c14 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u15a N4 GN M4a15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u15b M4a15 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u15c N4 GN M4c15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4u15d M4c15 GN S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
