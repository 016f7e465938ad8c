testmode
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

* bridge, 5 kOhm elements, at full scale
vexcite excite 0 pwl(0 0 {ramp} {vexc})
rbridge_top_p excite bridge_p {5k * (1 - dr_fs)}
rbridge_bottom_p bridge_p 0 {5k * (1 + dr_fs)}
rbridge_top_n excite bridge_n {5k * (1 + dr_fs)}
rbridge_bottom_n bridge_n 0 {5k * (1 - dr_fs)}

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
* test pin high from the supply ramp
vtest test_source 0 pwl(0 0 {ramp} {vdd})
rtest test_source test 50

xchip vdd_chip vss_chip bridge_p bridge_n vrefp_chip vrefn_chip clk rst_n bs chop_d ser_d short_d step_d taimag
cpin_bs bs 0 1p

* digital top in icarus
* the input band keeps the bridge's switching smooth; the wrapper holds the last 0 or 1 inside it
abridge_in [clk rst_n test bs] [clk_d rst_n_d test_d bs_d] logic_in
.model logic_in adc_bridge(in_low={0.4 * vdd} in_high={0.6 * vdd})
adigital [clk_d rst_n_d test_d bs_d] [chop_q ser_q short_q step_q tdone_q c8 c7 c6 c5 c4 c3 c2 c1 c0] digital
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/digital.vvp"]
abridge_out [chop_q ser_q short_q step_q] [chop_d ser_d short_d step_d] logic_out
abridge_count [tdone_q c8 c7 c6 c5 c4 c3 c2 c1 c0] [tdone count8 count7 count6 count5 count4 count3 count2 count1 count0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

.save v(clk) v(short_d) v(step_d) v(xchip.cfia_outp) v(xchip.cfia_outn) v(tdone) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.control
set num_threads=1
* leave trtol at 1, which xspice sets, and cap the step at 4 ns, which only the quiet part of
* a clock reaches: the tester clock's corners are breakpoints, so ngspice enters every edge
* with a step of 0.1 ns or less whatever the cap
let period = 156.25e-9
let stop = 2e-6 + (2 + 32 + 2 * (1 + 16 + 256) + 8) * period
tran 1n $&stop 0 4n
* print no figure from a run that stopped short
let reached = time[length(time) - 1]
if reached lt stop - 1e-12
  echo "transient stopped at $&reached s, before its stop time: no figure printed"
else
* read the counts only if tdone rose twice
  let short_done = -1
  let step_done = -1
  meas tran short_done when v(tdone)=0.6 rise=1
  meas tran step_done when v(tdone)=0.6 rise=2
  if short_done gt 0 and step_done gt 0
    let short_time = short_done + 20e-9
    let step_time = step_done + 20e-9
    let count_short = 0
    let count_step = 0
    let weight = 256
    foreach bit 8 7 6 5 4 3 2 1 0
      meas tran short_bit find v(count$bit) at=$&short_time
      meas tran step_bit find v(count$bit) at=$&step_time
      let count_short = count_short + weight * (short_bit gt 0.6)
      let count_step = count_step + weight * (step_bit gt 0.6)
      let weight = weight / 2
    end
    print count_short count_step
  else
    echo "tdone did not rise twice: no count printed"
  end

* settling behind the waits: cfia output over the first and last chopper period of each window
  let cfia_out = v(xchip.cfia_outp) - v(xchip.cfia_outn)
  meas tran short_on when v(short_d)=0.6 rise=1
  meas tran step_on when v(step_d)=0.6 rise=1
  let short_early = short_on + 16 * period
  let short_early_end = short_early + 32 * period
  let short_late = short_early + 224 * period
  let short_late_end = short_late + 32 * period
  let step_early = step_on + 16 * period
  let step_early_end = step_early + 32 * period
  let step_late = step_early + 224 * period
  let step_late_end = step_late + 32 * period
  meas tran short_first avg cfia_out from=$&short_early to=$&short_early_end
  meas tran short_last avg cfia_out from=$&short_late to=$&short_late_end
  meas tran step_first avg cfia_out from=$&step_early to=$&step_early_end
  meas tran step_last avg cfia_out from=$&step_late to=$&step_late_end
  let short_settle_mv = (short_first - short_last) * 1e3
  let step_settle_mv = (step_first - step_last) * 1e3
  let step_output_mv = step_last * 1e3
  print short_settle_mv step_settle_mv step_output_mv
end

* cpu time in the log
rusage trantime traniter tranpoints
.endc
.end
