startup
.include circuit/cfia.sp

* solve with sparse 1.3: under klu, runs with the bias core off stopped at the corners of
* the ramp and of the release, and runs with free cfia outputs took 50 times as long
.option sparse

* case times for the control block, from the case's ramp and pull
.csparam ramp={ramp}
.csparam t_core={ramp + 20u}
.csparam t_end={ramp + 40u}
.csparam t_stop={ramp + 40.5u}

* supply ramp
* drive the chip supply directly, because 0.2 ohm in series took 28000 steps on the 1 ms ramp
vsupply vdd_chip 0 pwl(0 0 {ramp} {vdd})

* bridge, 5 kohm elements, balanced
vexcite excite 0 pwl(0 0 {ramp} {vexc})
rbridge_top_p excite bridge_p 5k
rbridge_bottom_p bridge_p 0 5k
rbridge_top_n excite bridge_n 5k
rbridge_bottom_n bridge_n 0 5k

* bench reference
vreference_p vrefp 0 pwl(0 0 {ramp} {vrefp})
vreference_n vrefn 0 pwl(0 0 {ramp} {vrefn})

* test switches in normal mode
rser vdd_chip ser 1k
rserb serb 0 1k
rshort short 0 1k
rshortb vdd_chip shortb 1k
rstep step 0 1k
rstepb vdd_chip stepb 1k

* choppers static
rchop vdd_chip chop 1k
rchopb chopb 0 1k

xbias vdd_chip 0 ib_cfia ib_ota vcm_mid bias
xmux vdd_chip 0 bridge_p bridge_n inp inn vrefp vrefn vcm_lo ser serb short shortb step stepb testmux
xcfia vdd_chip 0 inp inn outp outn vcm_lo ib_cfia chop chopb cfia

* ota bias load, nmos diode as in ota1
xload_ota ib_ota ib_ota 0 0 sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u

* int1 input network as load
cload_p outp 0 0.5p
cload_n outn 0 0.5p

* bench-only pull of both outputs to one rail, released 1 us after the ramp
* pull 0: none, 1: to the supply, 2: to ground
vpull_high pull_high 0 pwl(0 {pull * (2 - pull)} {ramp + 1u} {pull * (2 - pull)} {ramp + 1.01u} 0)
vpull_low pull_low 0 pwl(0 {pull * (pull - 1) / 2} {ramp + 1u} {pull * (pull - 1) / 2} {ramp + 1.01u} 0)
shigh_p outp vdd_chip pull_high 0 pull_switch
shigh_n outn vdd_chip pull_high 0 pull_switch
slow_p outp 0 pull_low 0 pull_switch
slow_n outn 0 pull_low 0 pull_switch
.model pull_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

.save v(outp) v(outn) @n.xbias.xmn2.nsg13_lv_nmos[ids]
.control
set num_threads=1

* step at most ramp/20000: the cfia leaves its outputs-high state near 0.66 V on the
* 1 ms ramp in a fast snap, where ramp/500 stopped at fast_cold and ramp/5000 at slow_cold,
* and with the bias core held off ramp/10000 stopped at fast_cold
let t_max = ramp / 20000
if t_max < 20e-9
  let t_max = 20e-9
end
tran 10n $&t_stop 0 $&t_max

* figures only from a run that reached its stop time
let t_last = time[length(time) - 1]
if t_last ge t_stop - 1e-9
  meas tran core find @n.xbias.xmn2.nsg13_lv_nmos[ids] at=$&t_core
  meas tran outp_end find v(outp) at=$&t_end
  meas tran outn_end find v(outn) at=$&t_end
  let i_core_ua = core * 1e6
  let cm_error_mv = abs((outp_end + outn_end) / 2 - 0.30) * 1000
  echo "i_core_ua = $&i_core_ua"
  echo "cm_error_mv = $&cm_error_mv"
else
  echo "stopped at $&t_last s of $&t_stop s"
end
.endc
.end
