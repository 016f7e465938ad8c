ota_settling
.include circuit/modulator.sp

.param period=156.25n
.param ramp=1u
.param cycles=16
.param long=500n
.param test_a={cycles * period}
.param test_b={test_a + period / 2 + long}
.param step=0.36
.csparam half={vdd / 2}
.csparam test_a={test_a}
.csparam test_b={test_b}
.csparam run_stop={test_b + period / 2 + long}

* tighten reltol, because at the default the run stopped with 'timestep too small' at a clock
* edge at tt, slow_hot and fast_cold, and 0.1% is read from it
.options reltol=1e-4

* supply and references
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd_chip 0.2
vground vss_chip 0 0
vreference_p reference_p 0 pwl(0 0 {ramp} {vrefp})
vreference_n reference_n 0 pwl(0 0 {ramp} {vrefn})
rreference_p reference_p vrefp_chip 50
rreference_n reference_n vrefn_chip 50
vcommon common 0 pwl(0 0 {ramp} 0.3)
rcommon common vcm_lo 200
ccommon vcm_lo 0 2p

* clock, regular cycles, then two cycles whose ph2 is held long
vclock_run clock_run 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period} {cycles})
vclock_test clock_source clock_run pwl(0 0 {test_a} 0 {test_a + 1n} {vdd} {test_a + period / 2} {vdd}
+ {test_a + period / 2 + 1n} 0 {test_b} 0 {test_b + 1n} {vdd} {test_b + period / 2} {vdd} {test_b + period / 2 + 1n} 0)
rclock clock_source clk 50
vreset reset 0 pwl(0 0 {ramp} {vdd})
vchop chop_d 0 0

* bitstream, alternating in the regular cycles so the integrators stay near zero, low in both tests
vbit_run bit_source 0 pulse(0 {vdd} 5n 1n 1n {period - 1n} {2 * period} {cycles / 2})
vbitb_run bitb_source 0 pulse({vdd} 0 5n 1n 1n {period - 1n} {2 * period} {cycles / 2})
rbit bit_source bit 50
rbitb bitb_source bitb 50

* cfia output stand-in, steps to full scale before test a samples it
* 1 kOhm is an estimate of the cfia's closed-loop output resistance through its sampling band
vinput_p input_p 0 pwl(0 0 {ramp} 0.3 {test_a - 20n} 0.3 {test_a - 19n} {0.3 + step / 2})
vinput_n input_n 0 pwl(0 0 {ramp} 0.3 {test_a - 20n} 0.3 {test_a - 19n} {0.3 - step / 2})
rinput_p input_p cfia_outp 1k
rinput_n input_n cfia_outn 1k

* blocks as in place
xmodulator vdd_chip vss_chip cfia_outp cfia_outn vcm_lo vcm_mid vrefp_chip vrefn_chip ib_ota
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb quantizer quantizerb modulator
xbias vdd_chip vss_chip ib_cfia ib_ota vcm_mid bias
xload_cfia ib_cfia ib_cfia vss_chip vss_chip sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u
xclock vdd_chip vss_chip clk reset chop_d bit bitb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb chop chopb clkgen

* wire loads, estimates as in the top level
cw_cfia_outp cfia_outp 0 30f
cw_cfia_outn cfia_outn 0 30f
cw_vcm_mid vcm_mid 0 50f
cw_ib_ota ib_ota 0 30f
cw_ph1 ph1 0 40f
cw_ph1b ph1b 0 40f
cw_ph1d ph1d 0 40f
cw_ph1db ph1db 0 40f
cw_ph2 ph2 0 40f
cw_ph2b ph2b 0 40f
cw_ph2d ph2d 0 40f
cw_ph2db ph2db 0 40f
cw_chop chop 0 40f
cw_chopb chopb 0 40f
cw_quantizer quantizer 0 20f
cw_quantizerb quantizerb 0 20f

.save v(ph1) v(ph2) v(xmodulator.y1p) v(xmodulator.y1n) v(xmodulator.y2p) v(xmodulator.y2n)
+ v(xmodulator.xint2.leftp) v(xmodulator.xint2.leftn)

.control
set num_threads=1
set level = "$&half"
set start_a = "$&test_a"
set start_b = "$&test_b"
tran 0.1n $&run_stop 0 1n
let reached = time[length(time) - 1]
if reached lt run_stop - 1e-12
  echo "transient stopped at $&reached s, before its stop time: no figure printed"
else
  let y1 = v(xmodulator.y1p) - v(xmodulator.y1n)
  let y2 = v(xmodulator.y2p) - v(xmodulator.y2n)
  let plates = v(xmodulator.xint2.leftp) - v(xmodulator.xint2.leftn)

* test a, ota1 integrates a full-scale input and the dac
  meas tran ph2_a when v(ph2)=$level rise=1 td=$start_a
  let at_60 = ph2_a + 60e-9
  let at_end = ph2_a + 400e-9
  meas tran y1_start find y1 at=$&ph2_a
  meas tran y1_60 find y1 at=$&at_60
  meas tran y1_end find y1 at=$&at_end
  let ota1_step_mv = 1e3 * (y1_end - y1_start)
  let ota1_settling_pct = 100 * abs(y1_60 - y1_end) / abs(y1_end - y1_start)

* test b, int2 samples that output in ph1, then ota2 integrates it
* the right plates open first, on ph1, and freeze the sampled charge
  meas tran sample_b when v(ph1)=$level fall=1 td=$start_b
  let at_sample = sample_b - 0.5e-9
  meas tran y1_sampled find y1 at=$&at_sample
  meas tran plates_sampled find plates at=$&at_sample
  let int2_sampling_pct = 100 * abs(plates_sampled - y1_sampled) / abs(y1_sampled)
  meas tran ph2_b when v(ph2)=$level rise=1 td=$start_b
  let at_60 = ph2_b + 60e-9
  let at_end = ph2_b + 400e-9
  meas tran y2_start find y2 at=$&ph2_b
  meas tran y2_60 find y2 at=$&at_60
  meas tran y2_end find y2 at=$&at_end
  let ota2_step_mv = 1e3 * (y2_end - y2_start)
  let ota2_settling_pct = 100 * abs(y2_60 - y2_end) / abs(y2_end - y2_start)

  print ota1_step_mv ota2_step_mv y1_sampled
  print ota1_settling_pct ota2_settling_pct int2_sampling_pct
end
rusage trantime
.endc
.end
