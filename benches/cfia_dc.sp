cfia_dc
.include circuit/cfia.sp

.param period=156.25n
.param tchop={32 * period}
.param ramp=1u
.param tstep1={84 * period}
.param tstep2={128 * period}
.param vstep=9m

* supply ramp
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd_chip 0.2
vground vss_chip 0 0

* bias block, ota output loaded by the ota bias diode
xbias vdd_chip vss_chip ib_cfia ib_ota vcm_mid bias
xload_ota ib_ota ib_ota vss_chip vss_chip sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u

* input, 2.5 kohm each side at vexc/2, differential 0, +9 mV, -9 mV
vin_p source_p 0 pwl(0 0 {ramp} {vexc / 2} {tstep1} {vexc / 2} {tstep1 + 10n} {vexc / 2 + vstep / 2}
+ {tstep2} {vexc / 2 + vstep / 2} {tstep2 + 10n} {vexc / 2 - vstep / 2})
vin_n source_n 0 pwl(0 0 {ramp} {vexc / 2} {tstep1} {vexc / 2} {tstep1 + 10n} {vexc / 2 - vstep / 2}
+ {tstep2} {vexc / 2 - vstep / 2} {tstep2 + 10n} {vexc / 2 + vstep / 2})
rin_p source_p inp 2.5k
rin_n source_n inn 2.5k

* low common mode reference and int1 virtual ground
vcm_source cm_source 0 pwl(0 0 {ramp} 0.3)
rcm cm_source vcm_lo 1k
ccm vcm_lo 0 10p
vsum sum 0 pwl(0 0 {ramp} 0.3)

* clocks, 1 ns edges through 50 ohm; chop toggles 2 ns after ph1 falls
* the delayed phases share the edges of ph1 and ph2 to save time steps
vph1 ph1_source 0 pulse(0 {vdd} 0 1n 1n 69n {period})
vph1b ph1b_source 0 pulse({vdd} 0 0 1n 1n 69n {period})
vph2 ph2_source 0 pulse(0 {vdd} 78n 1n 1n 69n {period})
vph2b ph2b_source 0 pulse({vdd} 0 78n 1n 1n 69n {period})
vchop chop_source 0 pulse(0 {vdd} 72n 1n 1n {tchop / 2 - 1n} {tchop})
vchopb chopb_source 0 pulse({vdd} 0 72n 1n 1n {tchop / 2 - 1n} {tchop})
rph1 ph1_source ph1 50
rph1b ph1b_source ph1b 50
rph2 ph2_source ph2 50
rph2b ph2b_source ph2b 50
rchop chop_source chop 50
rchopb chopb_source chopb 50

xcfia vdd_chip vss_chip inp inn outp outn vcm_lo ib_cfia chop chopb cfia

* int1 input network, 0.5 pF a side
xap_n outp ph1 ap vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xap_p outp ph1b ap vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xan_n outn ph1 an vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xan_p outn ph1b an vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcs_p ap bp cap_cmim w=18.2u l=18.2u
xcs_n an bn cap_cmim w=18.2u l=18.2u
xbp_n bp ph1 vcm_lo vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbp_p bp ph1b vcm_lo vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbn_n bn ph1 vcm_lo vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbn_p bn ph1b vcm_lo vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsh_n ap ph2 an vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsh_p ap ph2b an vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsp_n bp ph2 sum vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsp_p bp ph2b sum vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsn_n bn ph2 sum vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsn_p bn ph2b sum vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

.save v(outp) v(outn) v(chop) i(vsupply)
.control
set num_threads=1
let period = 156.25e-9
let tchop = 32 * period
let stop = 172 * period
tran 2n $&stop 0 10n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2

* offset over two whole chopper periods, gain over one each way, each after 1.8 us or more of settling
let t0 = 20 * period
let t1 = t0 + 2 * tchop
let tp0 = 96 * period
let tp1 = tp0 + tchop
let tm0 = 140 * period
let tm1 = tm0 + tchop
meas tran avg_zero avg vd from=$&t0 to=$&t1
meas tran avg_plus avg vd from=$&tp0 to=$&tp1
meas tran avg_minus avg vd from=$&tm0 to=$&tm1
meas tran avg_cm avg vc from=$&t0 to=$&t1
meas tran supply_current avg i(vsupply) from=$&t0 to=$&t1
let offset_uv = avg_zero / 20 * 1e6
let gain = (avg_plus - avg_minus) / 18e-3
let cm_mv = avg_cm * 1e3
let current_ua = -supply_current * 1e6
print offset_uv gain cm_mv current_ua

* chopper ripple at zero input, windows between the chopper's own edges
* high, low, high halves, so a linear settling drift cancels
meas tran high_start when v(chop)=0.5 rise=2
meas tran low_start when v(chop)=0.5 fall=2
meas tran high2_start when v(chop)=0.5 rise=3
meas tran high2_end when v(chop)=0.5 fall=3
meas tran half_high avg vd from=$&high_start to=$&low_start
meas tran half_low avg vd from=$&low_start to=$&high2_start
meas tran half_high2 avg vd from=$&high2_start to=$&high2_end
let ripple = (half_high + half_high2) / 2 - half_low
let ripple_mv = abs(ripple) * 1e3
let raw_offset_mv = ripple / 2 / 20 * 1e3
print ripple_mv raw_offset_mv

* gain sampled where ph1 falls, every clock of both windows
let sum_plus = 0
let sum_minus = 0
let count = 0
let k = 0
while k < 32
  let ts = tp0 + k * period + 70e-9
  meas tran sample find vd at=$&ts
  let sum_plus = sum_plus + sample
  let ts = tm0 + k * period + 70e-9
  meas tran sample find vd at=$&ts
  let sum_minus = sum_minus + sample
  let count = count + 1
  let k = k + 1
end
let gain_sampled = (sum_plus - sum_minus) / count / 18e-3
print gain_sampled
.endc
.end
