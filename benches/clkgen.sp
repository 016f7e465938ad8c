clkgen

.param period=156.25n
.param ramp=1u
.param release=1.5u
.param first={12 * period}

* supply ramp
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd_chip 0.2
vground vss_chip 0 0

* tester clock from time zero, 1 ns edges through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rreset reset_source rst_n 50

* divider output, 3 ns after a clock rise, every 16 clocks
vchop_d chop_d_source 0 pulse(0 {vdd} {first + 3n} 1n 1n {16 * period - 1n} {32 * period})
rchop_d chop_d_source chop_d 50

* bitstream toggles each clock, 5 ns after the clock rise, through the latch's output resistance
vbit bit_source 0 pulse(0 {vdd} 5n 1n 1n {period - 1n} {2 * period})
rbit bit_source bs 2k
vbitb bitb_source 0 pulse({vdd} 0 5n 1n 1n {period - 1n} {2 * period})
rbitb bitb_source bsb 2k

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

.save v(clk) v(vdd_chip) v(ph1) v(ph1b) v(ph2) v(ph2b) v(ph1d) v(ph2d) v(chop) v(chopb) i(vsupply)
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

* chopper, reset low before the first retiming edge, then one rise and one fall
let chop_d_rise = first + 3e-9
let chop_d_fall = chop_d_rise + 16 * period
let chop_reset = -1
let t_retime_rise = -1
let t_retime_fall = -1
let t_chop_rise = -1
let t_chop_fall = -1
let t_chopb_fall = -1
let t_chopb_rise = -1
meas tran chop_reset find v(chop) at=$&chop_d_rise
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
let failures = failures + (vecmin(chop_times) lt 0) + (chop_reset gt half) + (chop_reset lt -0.5)
let chop_delays = vector(4)
let chop_delays[0] = t_chop_rise - t_retime_rise
let chop_delays[1] = t_chopb_fall - t_retime_rise
let chop_delays[2] = t_chop_fall - t_retime_fall
let chop_delays[3] = t_chopb_rise - t_retime_fall
let chop_skews = vector(2)
let chop_skews[0] = abs(t_chop_rise - t_chopb_fall)
let chop_skews[1] = abs(t_chop_fall - t_chopb_rise)
let failures = failures + (vecmax(chop_delays) gt period / 2) + (vecmin(chop_delays) lt 0)

* supply current over the measured clocks
let supply_current = 1
meas tran supply_current avg i(vsupply) from=$&first to=$&stop
let failures = failures + (supply_current gt 0)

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
  let chop_skew_ns = vecmax(chop_skews) * 1e9
  let supply_ua = -supply_current * 1e6
  print gap_ns gap_ph1_ph2_ns gap_ph2_ph1_ns switch_gap_ns ph1d_delay_ns ph2d_delay_ns
  print chop_delay_ns chop_skew_ns supply_ua
end
.endc
.end
