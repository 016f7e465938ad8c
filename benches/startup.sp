startup
.include circuit/cfia.sp

.param ramp=1u
.param pull=0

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

xbias vdd_chip 0 ib_cfia ib_ota1 ib_ota2 vcm_mid bias
xmux vdd_chip 0 bridge_p bridge_n inp inn vrefp vrefn vcm_lo ser serb short shortb step stepb testmux
xcfia vdd_chip 0 inp inn outp outn vcm_lo ib_cfia chop chopb cfia

* ota bias loads, nmos diodes as in the blocks
xload_ota1 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u
xload_ota2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u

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

* worst-of figures start failing and count only finished cases
set finished = 0
set i_core_worst = 0
set cm_error_worst = 1000
foreach ramp 1e-6 1e-3
  foreach pull 0 1 2
    alterparam ramp = $ramp
    alterparam pull = $pull
    reset
    let t_core = $ramp + 20e-6
    let t_end = $ramp + 40e-6
    let t_stop = t_end + 0.5e-6
    * step at most ramp/10000: the cfia leaves its outputs-high state near 0.66 V on the
    * 1 ms ramp in a fast snap, where ramp/500 stopped at fast_cold and ramp/5000 at slow_cold
    let t_max = $ramp / 10000
    if t_max < 20e-9
      let t_max = 20e-9
    end
    let t_last = 0
    tran 10n $&t_stop 0 $&t_max
    let t_last = time[length(time) - 1]
    let core = -1
    let outp_end = 0
    let outn_end = 0
    meas tran core find @n.xbias.xmn2.nsg13_lv_nmos[ids] at=$&t_core
    meas tran outp_end find v(outp) at=$&t_end
    meas tran outn_end find v(outn) at=$&t_end
    if t_last ge t_stop - 1e-9 and core gt 0
      let core_ua = core * 1e6
      let cm_mv = abs((outp_end + outn_end) / 2 - 0.30) * 1000
      echo "case ramp $ramp pull $pull: finished, core $&core_ua uA, output common-mode error $&cm_mv mV"
      if $finished = 0
        set i_core_worst = "$&core_ua"
        set cm_error_worst = "$&cm_mv"
      else
        let worst = $i_core_worst
        if core_ua lt worst
          set i_core_worst = "$&core_ua"
        end
        let worst = $cm_error_worst
        if cm_mv gt worst
          set cm_error_worst = "$&cm_mv"
        end
      end
      let count = $finished + 1
      set finished = "$&count"
    else
      echo "case ramp $ramp pull $pull: stopped at $&t_last s of $&t_stop s"
    end
    destroy all
  end
end

echo "cases_finished = $finished"
if $finished = 6
  echo "i_core_ua = $i_core_worst"
  echo "cm_error_mv = $cm_error_worst"
else
  echo "i_core_ua = 0"
  echo "cm_error_mv = 1000"
end
.endc
.end
