comparator_offset

.param period=156.25n
.param ramp=1u
.param start=2u
.param clocks=128
.param span=64m

* supply ramp
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd_chip 0.2
vground vss_chip 0 0

* int2 output as the source, differential triangle from -span/2 to +span/2 and back around vdd/2
* the span is wide because the sr latch's state loads the latch nodes unequally, which gives hysteresis
vin_p source_p 0 pwl(0 0 {ramp} {vdd / 2 - span / 2} {start} {vdd / 2 - span / 2}
+ {start + clocks * period} {vdd / 2 + span / 2} {start + 2 * clocks * period} {vdd / 2 - span / 2})
vin_n source_n 0 pwl(0 0 {ramp} {vdd / 2 + span / 2} {start} {vdd / 2 + span / 2}
+ {start + clocks * period} {vdd / 2 - span / 2} {start + 2 * clocks * period} {vdd / 2 + span / 2})
rout_p source_p y2p 1k
rout_n source_n y2n 1k
chold_p y2p 0 0.5p ; int2's integrating capacitor holds its output against kickback
chold_n y2n 0 0.5p
cw_y2p y2p 0 30f
cw_y2n y2n 0 30f

* ph1, 1 ns edges through 50 ohm
vph1 ph1_source 0 pulse(0 {vdd} 0 1n 1n 69n {period})
rph1 ph1_source ph1 50

xcomparator vdd_chip vss_chip y2p y2n ph1 bs bsb comparator

* loads as in place: dac gating, output driver and wires
xgate_p dpb bs vdd_chip vdd_chip vss_chip sg13g2_nand2_2
xgate_n dnb bsb vdd_chip vdd_chip vss_chip sg13g2_nand2_2
xbs_driver bs_out bsb vdd_chip vss_chip sg13g2_inv_4
cw_bs bs 0 30f
cw_bsb bsb 0 30f

* step reltol down, the default stopped with 'timestep too small' at a ph1 edge at tt
.options reltol=1e-4

.save v(bs) v(source_p) v(source_n)
.control
set num_threads=1
let period = 156.25e-9
let start = 2e-6
let peak = start + 128 * period
let stop = start + 2 * 128 * period + period
tran 1n $&stop 0 10n
let vd = v(source_p) - v(source_n)

* decision edges, the ph1 rise before each change of bs
meas tran change_up when v(bs)=0.5 rise=1 td=$&start
meas tran change_down when v(bs)=0.5 fall=1 td=$&peak
let edge_up = floor(change_up / period) * period + 0.5e-9
let edge_down = floor(change_down / period) * period + 0.5e-9
meas tran trip_up find vd at=$&edge_up
meas tran trip_down find vd at=$&edge_down

* the half steps of the two ramps cancel in the mean
let trip_mv = (trip_up + trip_down) / 2 * 1e3
let hysteresis_mv = (trip_up - trip_down) * 1e3
print trip_mv hysteresis_mv
.endc
.end
