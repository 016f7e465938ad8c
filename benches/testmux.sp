testmux
* step mode, reference from the bench through 50 ohm, cfia inputs draw no dc current

vsupply vdd_chip 0 {vdd}
vground vss_chip 0 0
vreference_p reference_p 0 {vrefp}
vreference_n reference_n 0 {vrefn}
rreference_p reference_p vrefp_chip 50
rreference_n reference_n vrefn_chip 50

* bridge at its common mode, series switches off
vbridge bridge 0 {vexc / 2}
rbridge_p bridge bridge_p 2.5k
rbridge_n bridge bridge_n 2.5k

* switch drives, step on
vser ser 0 0
vserb serb 0 {vdd}
vshort short 0 0
vshortb shortb 0 {vdd}
vstep step 0 {vdd}
vstepb stepb 0 0

xmux vdd_chip vss_chip bridge_p bridge_n inp inn vrefp_chip vrefn_chip vcm_lo ser serb short shortb step stepb testmux

.control
set num_threads=1
op
let step_mv = (v(inp) - v(inn)) * 1e3
let vcm_lo_mv = v(vcm_lo) * 1e3
let string_ua = -i(vreference_p) * 1e6
let step_error_pct = (step_mv / 4.5 - 1) * 100
print step_mv step_error_pct vcm_lo_mv string_ua
* same resistor corner at both ends of the temperature range
option temp=-40
op
let step_cold_mv = (v(inp) - v(inn)) * 1e3
print step_cold_mv
option temp=105
op
let step_hot_mv = (v(inp) - v(inn)) * 1e3
print step_hot_mv
.endc
.end
