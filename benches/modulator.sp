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

* tester clock and reset, 1 ns edges through 50 ohm
vclock clock_source 0 pulse(0 {vdd} {release - period / 2} 1n 1n {period / 2 - 1n} {period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rreset reset_source rst_n 50
vtest test 0 0

xchip vdd_chip vss_chip bridge_p bridge_n vrefp_chip vrefn_chip clk rst_n bs ser_d short_d step_d taimag
cpin_bs bs 0 1p

* controller
abridge_in [clk rst_n test bs] [clk_d rst_n_d test_d bs_d] logic_in
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
actrl [clk_d rst_n_d test_d bs_d] [ser_q short_q step_q tdone_q c8 c7 c6 c5 c4 c3 c2 c1 c0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"]
abridge_out [ser_q short_q step_q] [ser_d short_d step_d] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

.save v(clk) v(bs) v(pol) v(xchip.ph2d) v(supply) i(vsupply)
.control
set num_threads=1
let period = 156.25e-9
let stop = 2e-6 + (64 + 256) * period + 10e-9
let start = stop - 256 * period
tran 1n $&stop 0 2n
meas tran supply_current avg i(vsupply) from=$&start to=$&stop
meas tran supply_voltage avg v(supply) from=$&start to=$&stop
let power_mw = -supply_current * supply_voltage * 1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata modulator.data v(clk) v(bs) v(pol) v(xchip.ph2d)
.endc
.end
