clkgen

.param period=156.25n
.param ramp=1u
.param release=1.5u
.param first={12 * period}
.param chop_d_delay=3n
.param data_in_reset=1.1u
.param reset_pulse={20 * period + 20n}

* supply ramp
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd_chip 0.2
vground vss_chip 0 0

* tester clock from time zero, 1 ns edges through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
rclock clock_source clk 50

* reset released at 1.5 us, then a 30 ns pulse while chop is high, between two retiming edges
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd} {reset_pulse} {vdd} {reset_pulse + 1n} 0
+ {reset_pulse + 30n} 0 {reset_pulse + 31n} {vdd})
rreset reset_source rst_n 50

* divider output, chop_d_delay after a clock rise, one rise and one fall 16 clocks apart
* high for two clocks while reset is low, where only the reset keeps chop low
vchop_d chop_d_source 0 pwl(0 0 {data_in_reset} 0 {data_in_reset + 1n} {vdd} {release - 100n} {vdd}
+ {release - 99n} 0 {first + chop_d_delay} 0 {first + chop_d_delay + 1n} {vdd}
+ {first + 16 * period + chop_d_delay} {vdd} {first + 16 * period + chop_d_delay + 1n} 0)
rchop_d chop_d_source chop_d 50

* bitstream toggles each clock, 5 ns after the clock rise, through the latch's output resistance
vbit bit_source 0 pulse(0 {vdd} 5n 1n 1n {period - 1n} {2 * period})
rbit bit_source bs 2k
vbitb bitb_source 0 pulse({vdd} 0 5n 1n 1n {period - 1n} {2 * period})
rbitb bitb_source bsb 2k

* test switch drives from the logic's output bridge, ideal with 1 ns edges, 1 ns after a clock rise
vser_d ser_d 0 pwl(0 0 {14 * period + 1n} 0 {14 * period + 2n} {vdd} {22 * period + 1n} {vdd} {22 * period + 2n} 0)
vshort_d short_d 0 pwl(0 0 {16 * period + 1n} 0 {16 * period + 2n} {vdd} {24 * period + 1n} {vdd} {24 * period + 2n} 0)
vstep_d step_d 0 pwl(0 0 {18 * period + 1n} 0 {18 * period + 2n} {vdd} {26 * period + 1n} {vdd} {26 * period + 2n} 0)

xclkgen vdd_chip vss_chip clk rst_n chop_d bs bsb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb chop chopb clkgen

* loads in place, estimates
* kit switch gate charge over a full swing at tt: nmos 1.5 fF/um at 0.3 V and 1.3 at 0.6 V, pmos 1.0 and 1.1;
* wires from the parents: 40 fF on each phase and chopper pin, 20 fF on each dac pin, 30 fF more on the chopper pins
cph1 ph1 vss_chip 68f ; int1 and int2 4 um nmos each, ota1 and ota2 2 um nmos each, comparator 4 um nmos and 4 um pmos
cph1b ph1b vss_chip 65f ; int1 and int2 8 um pmos each, ota1 and ota2 4 um pmos each
cph2 ph2 vss_chip 63f ; int1 8 um nmos, int2 4 um nmos, ota1 and ota2 2 um nmos each
cph2b ph2b vss_chip 73f ; int1 16 um pmos, int2 8 um pmos, ota1 and ota2 4 um pmos each
cph1d ph1d vss_chip 84f ; int1 8 um nmos, int2 4 um nmos at 0.3 V and 20 um at 0.6 V
cph1db ph1db vss_chip 108f ; int1 16 um pmos, int2 8 um pmos at 0.3 V and 40 um at 0.6 V
cph2d ph2d vss_chip 56f ; int1 2 um nmos, int2 10 um nmos at 0.6 V
cph2db ph2db vss_chip 66f ; int1 4 um pmos, int2 20 um pmos at 0.6 V
cdp dp vss_chip 44f ; int1 12 um nmos, int2 4 um nmos
cdpb dpb vss_chip 52f ; int1 24 um pmos, int2 8 um pmos
cdn dn vss_chip 44f
cdnb dnb vss_chip 52f
cchop chop vss_chip 150f ; cfia_core and cfia_amp 16 um nmos and 16 um pmos each
cchopb chopb vss_chip 150f

* test switch drivers and bitstream buffer as in taimag, on their own supply branch
vdriver_supply vdd_chip vdd_drivers 0
xser_inverter serb ser_d vdd_drivers vss_chip sg13g2_inv_2
xser_driver ser serb vdd_drivers vss_chip sg13g2_inv_2
xshort_inverter shortb short_d vdd_drivers vss_chip sg13g2_inv_1
xshort_driver short shortb vdd_drivers vss_chip sg13g2_inv_1
xstep_inverter stepb step_d vdd_drivers vss_chip sg13g2_inv_1
xstep_driver step stepb vdd_drivers vss_chip sg13g2_inv_1
xbs_driver bs_pin bsb vdd_drivers vss_chip sg13g2_inv_4

* their loads: the testmux switches themselves, the wires of taimag and the pin
* the references and the bridge ramp with the supply, so no junction is forward biased at time zero
vreference_p reference_p 0 pwl(0 0 {ramp} {vrefp})
vreference_n reference_n 0 pwl(0 0 {ramp} {vrefn})
rreference_p reference_p vrefp_chip 50
rreference_n reference_n vrefn_chip 50
vbridge bridge 0 pwl(0 0 {ramp} {vexc / 2})
rbridge_p bridge bridge_p 2.5k
rbridge_n bridge bridge_n 2.5k
xmux vdd_drivers vss_chip bridge_p bridge_n inp inn vrefp_chip vrefn_chip vcm_lo ser serb short shortb step stepb testmux
cw_inp inp vss_chip 20f
cw_inn inn vss_chip 20f
cw_ser ser vss_chip 20f
cw_serb serb vss_chip 20f
cw_short short vss_chip 20f
cw_shortb shortb vss_chip 20f
cw_step step vss_chip 20f
cw_stepb stepb vss_chip 20f
cw_bit bs vss_chip 20f
cw_bitb bsb vss_chip 20f
cpin_bs bs_pin vss_chip 1p ; the logic's input bridge adds no load

.save v(clk) v(vdd_chip) v(rst_n) v(ph1) v(ph1b) v(ph2) v(ph2b) v(ph1d) v(ph2d) v(chop) v(chopb) i(vsupply)
.save v(ser) v(serb) v(short) v(shortb) v(step) v(stepb) v(bs_pin) i(vdriver_supply)
.csparam chop_d_delay={chop_d_delay}
.csparam data_in_reset={data_in_reset}
.csparam reset_pulse={reset_pulse}
.csparam release={release}
.control
set num_threads=1
let period = 156.25e-9
let clocks = 20
let first = 12 * period
let stop = first + clocks * period + 10e-9
tran 1n $&stop 0 2n

* cpu time in the log
rusage trantime traniter tranpoints

* half supply
* a failed measure keeps the value set before it, so each starts from a failing one
let supply_level = -1
meas tran supply_level avg v(vdd_chip) from=$&first to=$&stop
let half = supply_level / 2
let failures = (supply_level lt 0)

* gaps and delays, each clock starts at a clock rise
let gap12 = vector(clocks)
let gap21 = vector(clocks)
let switch12 = vector(clocks)
let switch21 = vector(clocks)
let delay1 = vector(clocks)
let delay2 = vector(clocks)
let k = 0
while k lt clocks
  let start = first + k * period
  let middle = start + period / 2
  let t_ph1_fall = -1
  let t_ph2_rise = -1
  let t_ph2_fall = -1
  let t_ph1_rise = -1
  let t_ph1d_fall = -1
  let t_ph2d_fall = -1
  let t_ph1b_rise = -1
  let t_ph2b_fall = -1
  let t_ph2b_rise = -1
  let t_ph1b_fall = -1
  meas tran t_ph1_fall when v(ph1)=$&half fall=1 td=$&start
  meas tran t_ph2_rise when v(ph2)=$&half rise=1 td=$&start
  meas tran t_ph2_fall when v(ph2)=$&half fall=1 td=$&middle
  meas tran t_ph1_rise when v(ph1)=$&half rise=1 td=$&middle
  meas tran t_ph1d_fall when v(ph1d)=$&half fall=1 td=$&start
  meas tran t_ph2d_fall when v(ph2d)=$&half fall=1 td=$&middle
  meas tran t_ph1b_rise when v(ph1b)=$&half rise=1 td=$&start
  meas tran t_ph2b_fall when v(ph2b)=$&half fall=1 td=$&start
  meas tran t_ph2b_rise when v(ph2b)=$&half rise=1 td=$&middle
  meas tran t_ph1b_fall when v(ph1b)=$&half fall=1 td=$&middle
  let times = vector(10)
  let times[0] = t_ph1_fall
  let times[1] = t_ph2_rise
  let times[2] = t_ph2_fall
  let times[3] = t_ph1_rise
  let times[4] = t_ph1d_fall
  let times[5] = t_ph2d_fall
  let times[6] = t_ph1b_rise
  let times[7] = t_ph2b_fall
  let times[8] = t_ph2b_rise
  let times[9] = t_ph1b_fall
  let failures = failures + (vecmin(times) lt start) + (vecmax(times) gt start + 1.5 * period)
  let failures = failures + (t_ph2_rise lt t_ph1d_fall) + (t_ph1_rise lt t_ph2d_fall)
  let gap12[k] = t_ph2_rise - t_ph1_fall
  let gap21[k] = t_ph1_rise - t_ph2_fall
  * switch gap, a phase and its complement both off to either of the other on
  let off1 = t_ph1_fall + (t_ph1b_rise gt t_ph1_fall) * (t_ph1b_rise - t_ph1_fall)
  let on2 = t_ph2_rise - (t_ph2b_fall lt t_ph2_rise) * (t_ph2_rise - t_ph2b_fall)
  let off2 = t_ph2_fall + (t_ph2b_rise gt t_ph2_fall) * (t_ph2b_rise - t_ph2_fall)
  let on1 = t_ph1_rise - (t_ph1b_fall lt t_ph1_rise) * (t_ph1_rise - t_ph1b_fall)
  let switch12[k] = on2 - off1
  let switch21[k] = on1 - off2
  let delay1[k] = t_ph1d_fall - t_ph1_fall
  let delay2[k] = t_ph2d_fall - t_ph2_fall
  let k = k + 1
end

* chopper, held low in reset with chop_d high, then one rise and one fall
let chop_d_rise = first + chop_d_delay
let chop_d_fall = chop_d_rise + 16 * period
let chop_reset = -1
let chop_reset_high = supply_level
let chopb_reset_low = 0
meas tran chop_reset find v(chop) at=$&chop_d_rise
meas tran chop_reset_high max v(chop) from=$&data_in_reset to=$&release
meas tran chopb_reset_low min v(chopb) from=$&data_in_reset to=$&release
let failures = failures + (chop_reset gt half) + (chop_reset lt -0.5)
let failures = failures + (chop_reset_high gt 0.1 * supply_level) + (chopb_reset_low lt 0.9 * supply_level)
let t_retime_rise = -1
let t_retime_fall = -1
let t_chop_rise = -1
let t_chop_fall = -1
let t_chopb_fall = -1
let t_chopb_rise = -1
meas tran t_retime_rise when v(ph1)=$&half fall=1 td=$&chop_d_rise
meas tran t_retime_fall when v(ph1)=$&half fall=1 td=$&chop_d_fall
meas tran t_chop_rise when v(chop)=$&half rise=1 td=$&chop_d_rise
meas tran t_chopb_fall when v(chopb)=$&half fall=1 td=$&chop_d_rise
meas tran t_chop_fall when v(chop)=$&half fall=1 td=$&chop_d_fall
meas tran t_chopb_rise when v(chopb)=$&half rise=1 td=$&chop_d_fall
let chop_times = vector(6)
let chop_times[0] = t_retime_rise
let chop_times[1] = t_retime_fall
let chop_times[2] = t_chop_rise
let chop_times[3] = t_chopb_fall
let chop_times[4] = t_chop_fall
let chop_times[5] = t_chopb_rise
let failures = failures + (vecmin(chop_times) lt 0)
let chop_delays = vector(4)
let chop_delays[0] = t_chop_rise - t_retime_rise
let chop_delays[1] = t_chopb_fall - t_retime_rise
let chop_delays[2] = t_chop_fall - t_retime_fall
let chop_delays[3] = t_chopb_rise - t_retime_fall
let chop_skews = vector(2)
let chop_skews[0] = abs(t_chop_rise - t_chopb_fall)
let chop_skews[1] = abs(t_chop_fall - t_chopb_rise)
let failures = failures + (vecmax(chop_delays) gt period / 2) + (vecmin(chop_delays) lt 0)

* chopper quiet from the chop_d edge to 1 ns before its retiming edge, so nothing races
* through both latches as the master opens near the chop_d edge
let quiet_rise_end = t_retime_rise - 1e-9
let quiet_fall_end = t_retime_fall - 1e-9
let chop_early_high = supply_level
let chopb_early_low = 0
let chop_early_low = 0
let chopb_early_high = supply_level
meas tran chop_early_high max v(chop) from=$&chop_d_rise to=$&quiet_rise_end
meas tran chopb_early_low min v(chopb) from=$&chop_d_rise to=$&quiet_rise_end
meas tran chop_early_low min v(chop) from=$&chop_d_fall to=$&quiet_fall_end
meas tran chopb_early_high max v(chopb) from=$&chop_d_fall to=$&quiet_fall_end
let failures = failures + (chop_early_high gt 0.1 * supply_level) + (chopb_early_low lt 0.9 * supply_level)
let failures = failures + (chop_early_low lt 0.9 * supply_level) + (chopb_early_high gt 0.1 * supply_level)

* chopper settled, 10% or 90% of the supply, before ph2 rises
let low = 0.1 * supply_level
let high = 0.9 * supply_level
let t_ph2_after_rise = -1
let t_ph2_after_fall = -1
let t_chop_high = 1
let t_chopb_low = 1
let t_chop_low = 1
let t_chopb_high = 1
meas tran t_ph2_after_rise when v(ph2)=$&half rise=1 td=$&t_retime_rise
meas tran t_ph2_after_fall when v(ph2)=$&half rise=1 td=$&t_retime_fall
meas tran t_chop_high when v(chop)=$&high rise=1 td=$&chop_d_rise
meas tran t_chopb_low when v(chopb)=$&low fall=1 td=$&chop_d_rise
meas tran t_chop_low when v(chop)=$&low fall=1 td=$&chop_d_fall
meas tran t_chopb_high when v(chopb)=$&high rise=1 td=$&chop_d_fall
let settle_margins = vector(4)
let settle_margins[0] = t_ph2_after_rise - t_chop_high
let settle_margins[1] = t_ph2_after_rise - t_chopb_low
let settle_margins[2] = t_ph2_after_fall - t_chop_low
let settle_margins[3] = t_ph2_after_fall - t_chopb_high
let failures = failures + (t_ph2_after_rise lt 0) + (t_ph2_after_fall lt 0)

* chop and chopb crossing, as a share of the supply
let t_cross_rise = -1
let t_cross_fall = -1
meas tran t_cross_rise when v(chop)=v(chopb) td=$&chop_d_rise
meas tran t_cross_fall when v(chop)=v(chopb) td=$&chop_d_fall
let failures = failures + (t_cross_rise lt 0) + (t_cross_fall lt 0)
let cross_rise = -1
let cross_fall = -1
meas tran cross_rise find v(chop) at=$&t_cross_rise
meas tran cross_fall find v(chop) at=$&t_cross_fall
let crossings = vector(2)
let crossings[0] = cross_rise / supply_level * 100
let crossings[1] = cross_fall / supply_level * 100

* reset pulse while chop is high: chop falls with no clock edge, stays low while reset is
* low, and rises again at the next retiming edge
let t_reset_fall = -1
let t_reset_rise = -1
let t_chop_reset = -1
let t_retime_after_reset = -1
let t_chop_after_reset = -1
meas tran t_reset_fall when v(rst_n)=$&half fall=1 td=$&reset_pulse
meas tran t_reset_rise when v(rst_n)=$&half rise=1 td=$&reset_pulse
meas tran t_chop_reset when v(chop)=$&half fall=1 td=$&reset_pulse
meas tran t_retime_after_reset when v(ph1)=$&half fall=1 td=$&t_reset_rise
meas tran t_chop_after_reset when v(chop)=$&half rise=1 td=$&t_reset_fall
let reset_times = vector(5)
let reset_times[0] = t_reset_fall
let reset_times[1] = t_reset_rise
let reset_times[2] = t_chop_reset
let reset_times[3] = t_retime_after_reset
let reset_times[4] = t_chop_after_reset
let failures = failures + (vecmin(reset_times) lt 0)
let reset_delay = t_chop_reset - t_reset_fall
let failures = failures + (reset_delay lt 0) + (reset_delay gt 5e-9)
let failures = failures + (t_chop_after_reset lt t_retime_after_reset) + (t_chop_after_reset gt t_retime_after_reset + 5e-9)

* test switch drives and bitstream buffer, 10% to 90% edges into their loads
let test_edges = vector(12)
let k = 0
foreach node ser serb short shortb step stepb
  let edge_rise = -1
  let edge_fall = -1
  meas tran edge_rise trig v($node) val=$&low rise=1 td=$&first targ v($node) val=$&high rise=1 td=$&first
  meas tran edge_fall trig v($node) val=$&high fall=1 td=$&first targ v($node) val=$&low fall=1 td=$&first
  let test_edges[k] = edge_rise
  let test_edges[k + 1] = edge_fall
  let k = k + 2
end
let bs_rise = -1
let bs_fall = -1
meas tran bs_rise trig v(bs_pin) val=$&low rise=1 td=$&first targ v(bs_pin) val=$&high rise=1 td=$&first
meas tran bs_fall trig v(bs_pin) val=$&high fall=1 td=$&first targ v(bs_pin) val=$&low fall=1 td=$&first
let bs_edges = vector(2)
let bs_edges[0] = bs_rise
let bs_edges[1] = bs_fall
let failures = failures + (vecmin(test_edges) le 0) + (vecmin(bs_edges) le 0)

* polarity, each drive sampled while its input is high and after it falls
let on_time = 20 * period
let off_time = 30 * period
let levels_on = vector(6)
let levels_off = vector(6)
let k = 0
foreach node ser short step serb shortb stepb
  let level_on = half
  let level_off = half
  meas tran level_on find v($node) at=$&on_time
  meas tran level_off find v($node) at=$&off_time
  let levels_on[k] = level_on
  let levels_off[k] = level_off
  let k = k + 1
end
let failures = failures + (vecmin(levels_on[0,2]) lt high) + (vecmax(levels_off[0,2]) gt low)
let failures = failures + (vecmax(levels_on[3,5]) gt low) + (vecmin(levels_off[3,5]) lt high)
let bit_high = first + period / 2
let bit_low = first + 3 * period / 2
let pin_high = -1
let pin_low = 2
meas tran pin_high find v(bs_pin) at=$&bit_high
meas tran pin_low find v(bs_pin) at=$&bit_low
let failures = failures + (pin_high lt high) + (pin_low gt low)

* supply current of the clock generator over the measured clocks, drivers apart
let supply_current = 1
let driver_current = -1
meas tran supply_current avg i(vsupply) from=$&first to=$&stop
meas tran driver_current avg i(vdriver_supply) from=$&first to=$&stop
let failures = failures + (supply_current gt 0) + (driver_current lt 0)

echo failed_checks = $&failures
if failures eq 0
  let gap_ph1_ph2_ns = vecmin(gap12) * 1e9
  let gap_ph2_ph1_ns = vecmin(gap21) * 1e9
  let gap_ns = vecmin(gap12) * 1e9
  if gap_ph2_ph1_ns lt gap_ns
    let gap_ns = gap_ph2_ph1_ns
  end
  let switch_gap_ns = vecmin(switch12) * 1e9
  if vecmin(switch21) * 1e9 lt switch_gap_ns
    let switch_gap_ns = vecmin(switch21) * 1e9
  end
  let ph1d_delay_ns = vecmin(delay1) * 1e9
  let ph2d_delay_ns = vecmin(delay2) * 1e9
  let chop_delay_ns = vecmax(chop_delays) * 1e9
  let chop_after_ph1_ns = vecmin(chop_delays) * 1e9
  let chop_before_ph2_ns = vecmin(settle_margins) * 1e9
  let chop_skew_ns = vecmax(chop_skews) * 1e9
  let chop_crossing_low_pct = vecmin(crossings)
  let chop_crossing_high_pct = vecmax(crossings)
  let chop_reset_ns = reset_delay * 1e9
  let test_edge_ns = vecmax(test_edges) * 1e9
  let bs_edge_ns = vecmax(bs_edges) * 1e9
  let supply_ua = -(supply_current + driver_current) * 1e6
  let driver_ua = driver_current * 1e6
  print gap_ns gap_ph1_ph2_ns gap_ph2_ph1_ns switch_gap_ns ph1d_delay_ns ph2d_delay_ns
  print chop_delay_ns chop_after_ph1_ns chop_before_ph2_ns chop_skew_ns chop_crossing_low_pct chop_crossing_high_pct
  print chop_reset_ns test_edge_ns bs_edge_ns supply_ua driver_ua
end
.endc
.end
