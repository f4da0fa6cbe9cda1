gp_bias testbench
.include cells/gp_bias.sp

* feed the loads from their own rail, so vdd carries the cell current alone
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* drive IREF through its source impedance
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* raise EN at 0.2 us through 1 kOhm
ven ensource 0 dc 0 pwl(0 0 0.2u 0 0.205u {vdd})
ren ensource en 1k

* step the trim code to 16 while disabled, each bit through 1 kOhm
vcode code 0 dc 0 pwl(0 0 20n 0 25n 16)
btrim4 t4source 0 v = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
btrim3 t3source 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
btrim2 t2source 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
btrim1 t1source 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
btrim0 t0source 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
rtrim4 t4source trim4 1k
rtrim3 t3source trim3 1k
rtrim2 t2source trim2 1k
rtrim1 t1source trim1 1k
rtrim0 t0source trim0 1k

xbias vdd 0 iref en trim4 trim3 trim2 trim1 trim0 enb vbt vbp isw gp_bias

* measure one ring tail with its drain at the pair source level
xtail tail vbt vload vload sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vtail tail 0 1.0

* load VBT with the other ring tails and the replica tail
xtail1 tailrest vbt vload vload sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tailrest vbt vload vload sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tailrest vbt vload vload sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tailrest vbt vload vload sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vtailrest tailrest 0 1.0

* measure one VBP unit at a converter tail level
xunit unit vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit unit 0 0.9

* load VBP with the other 13 units of the converters and the OTA
xunit1 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit5 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit6 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit7 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit8 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit9 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit10 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit11 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit12 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit13 unitrest vbp vload vload sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunitrest unitrest 0 0.9

* load ENB with about ten small gates
xenbload 0 enb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* return ISW through RSW as in the replica
vsw isw swload 0
xrsw swload 0 0 sky130_fd_pr__res_high_po w=0.69 l=322

.control
set num_threads=1
save v(en) v(iref) v(isw) i(vsw) i(vdd) i(vtail) @m.xbias.xmc5c.msky130_fd_pr__pfet_01v8[id]

* run the enable transient
echo "bias: enable transient"
tran 2n 1.6u
let vhigh = v(en)[length(time)-1]
let idd = -i(vdd)
meas tran idd_off avg idd from=0.1u to=0.19u
meas tran iref_pin_off_v find v(iref) at=0.19u
meas tran vref_v avg v(isw) from=1.4u to=1.6u
meas tran isw_mean avg i(vsw) from=1.4u to=1.6u
meas tran ictat avg @m.xbias.xmc5c.msky130_fd_pr__pfet_01v8[id] from=1.4u to=1.6u
meas tran idd_on avg idd from=1.4u to=1.6u
meas tran ten when v(en)=0.5*vhigh rise=1
let isw_error = abs(v(isw) - vref_v) - 0.01*vref_v
meas tran tsettle when isw_error=0 cross=last
let isw_ua = isw_mean * 1e6
let idd_off_ua = idd_off * 1e6
let idd_on_ua = idd_on * 1e6
let ictat_ua = ictat * 1e6
let isw_settle_us = (tsettle - ten) * 1e6
meas tran itail_final avg i(vtail) from=1.4u to=1.6u
let itail_error = abs(i(vtail) - itail_final) - 0.01*itail_final
meas tran titail when itail_error=0 cross=last
let itail_settle_us = (titail - ten) * 1e6
print iref_pin_off_v
print idd_off_ua
print isw_settle_us
print itail_settle_us
print vref_v
print isw_ua
print ictat_ua
print idd_on_ua

* sweep the trim code
echo "bias: trim code sweep"
alter ven dc = $&vhigh
dc vcode 0 31 1
let itail = i(vtail)
let itail_ua = itail * 1e6
let step_pct = 100 * (itail_ua[1,31] - itail_ua[0,30]) / itail_ua[0,30]
let itail_code0_ua = itail_ua[0]
let itail_code16_ua = itail_ua[16]
let itail_code31_ua = itail_ua[31]
let step_max_pct = vecmax(step_pct)
let step_min_pct = vecmin(step_pct)
print itail_code0_ua
print itail_code16_ua
print itail_code31_ua
print step_max_pct
print step_min_pct

* keep the curve for the model
set wr_singlescale
set wr_vecnames
wrdata itail.txt itail_ua
.endc
.end
