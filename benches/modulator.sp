modulator
.include circuit/cfia.sp
.include circuit/modulator.sp
.include circuit/taimag.sp

.param period=156.25n
.param ramp=1u
.param release=2u

* supply ramp
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd_chip 0.2
vground vss_chip 0 0

* bridge, 5 kOhm elements, imbalance polarity x dr_fs
vexcite excite 0 pwl(0 0 {ramp} {vexc})
rbridge_top_p excite bridge_p {5k * (1 - polarity * dr_fs)}
rbridge_bottom_p bridge_p 0 {5k * (1 + polarity * dr_fs)}
rbridge_top_n excite bridge_n {5k * (1 + polarity * dr_fs)}
rbridge_bottom_n bridge_n 0 {5k * (1 - polarity * dr_fs)}
vpolarity pol 0 {polarity}

* bench reference
vreference_p reference_p 0 pwl(0 0 {ramp} {vrefp})
vreference_n reference_n 0 pwl(0 0 {ramp} {vrefn})
rreference_p reference_p vrefp_chip 50
rreference_n reference_n vrefn_chip 50

* tester clock from time zero and reset released after the ramp, 1 ns edges through 50 ohm
* draw each edge as ten pulses in series, each a tenth of vdd and 0.1 ns long, one after
* another: their corners are breakpoints, so no step inside an edge is longer than 0.1 ns,
* and a step rejected there leaves ngspice no solve to blow up
vclock0 clock_source clock_piece1 pulse(0 {vdd / 10} {period / 2} 0.1n 0.1n {period / 2 - 0.1n} {period})
vclock1 clock_piece1 clock_piece2 pulse(0 {vdd / 10} {period / 2 + 0.1n} 0.1n 0.1n {period / 2 - 0.1n} {period})
vclock2 clock_piece2 clock_piece3 pulse(0 {vdd / 10} {period / 2 + 0.2n} 0.1n 0.1n {period / 2 - 0.1n} {period})
vclock3 clock_piece3 clock_piece4 pulse(0 {vdd / 10} {period / 2 + 0.3n} 0.1n 0.1n {period / 2 - 0.1n} {period})
vclock4 clock_piece4 clock_piece5 pulse(0 {vdd / 10} {period / 2 + 0.4n} 0.1n 0.1n {period / 2 - 0.1n} {period})
vclock5 clock_piece5 clock_piece6 pulse(0 {vdd / 10} {period / 2 + 0.5n} 0.1n 0.1n {period / 2 - 0.1n} {period})
vclock6 clock_piece6 clock_piece7 pulse(0 {vdd / 10} {period / 2 + 0.6n} 0.1n 0.1n {period / 2 - 0.1n} {period})
vclock7 clock_piece7 clock_piece8 pulse(0 {vdd / 10} {period / 2 + 0.7n} 0.1n 0.1n {period / 2 - 0.1n} {period})
vclock8 clock_piece8 clock_piece9 pulse(0 {vdd / 10} {period / 2 + 0.8n} 0.1n 0.1n {period / 2 - 0.1n} {period})
vclock9 clock_piece9 0 pulse(0 {vdd / 10} {period / 2 + 0.9n} 0.1n 0.1n {period / 2 - 0.1n} {period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rreset reset_source rst_n 50
vtest test 0 0

xchip vdd_chip vss_chip bridge_p bridge_n vrefp_chip vrefn_chip clk rst_n bs chop_d ser_d short_d step_d taimag
cpin_bs bs 0 1p

* digital top in icarus
* the input band keeps the bridge's switching smooth; the wrapper holds the last 0 or 1 inside it
abridge_in [clk rst_n test bs] [clk_d rst_n_d test_d bs_d] logic_in
.model logic_in adc_bridge(in_low={0.4 * vdd} in_high={0.6 * vdd})
adigital [clk_d rst_n_d test_d bs_d] [chop_q ser_q short_q step_q tdone_q c8 c7 c6 c5 c4 c3 c2 c1 c0] digital
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/digital.vvp"]
abridge_out [chop_q ser_q short_q step_q] [chop_d ser_d short_d step_d] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

.save v(clk) v(bs) v(pol) v(xchip.ph2d) v(xchip.chop) v(xchip.cfia_outp) v(xchip.cfia_outn) v(supply) i(vsupply)
.control
set num_threads=1
* leave trtol at 1, which xspice sets, and cap the step at 4 ns, which only the quiet part of
* a clock reaches: the tester clock's corners are breakpoints, so ngspice enters every edge
* with a step of 0.1 ns or less whatever the cap
let period = 156.25e-9
let stop = 2e-6 + (16 + 256) * period + 10e-9
let start = stop - 256 * period
tran 1n $&stop 0 4n
* print no figure from a run that stopped short
let reached = time[length(time) - 1]
if reached lt stop - 1e-12
  echo "transient stopped at $&reached s, before its stop time: no figure printed"
else
  meas tran supply_current avg i(vsupply) from=$&start to=$&stop
  meas tran supply_voltage avg v(supply) from=$&start to=$&stop
  let power_mw = -supply_current * supply_voltage * 1e3
  print power_mw

* chopper period from two rising edges in the window
  meas tran chop_first when v(xchip.chop)=0.6 rise=2
  meas tran chop_next when v(xchip.chop)=0.6 rise=3
  let chop_period_clocks = (chop_next - chop_first) / period
  print chop_period_clocks

* cfia output common mode before reset is released
  let cfia_cm = (v(xchip.cfia_outp) + v(xchip.cfia_outn)) / 2 - 0.3
  meas tran cfia_cm_high max cfia_cm from=1.5e-6 to=2e-6
  meas tran cfia_cm_low min cfia_cm from=1.5e-6 to=2e-6
  let cfia_cm_reset_mv = (abs(cfia_cm_high) + abs(cfia_cm_low) + abs(abs(cfia_cm_high) - abs(cfia_cm_low))) / 2 * 1e3
  print cfia_cm_reset_mv

* write full precision, time points closer than 1 fs print equal otherwise
  set numdgt=15
  set wr_singlescale
  set wr_vecnames
  wrdata modulator.data v(clk) v(bs) v(pol) v(xchip.ph2d)
end

* cpu time in the log
rusage trantime traniter tranpoints
.endc
.end
