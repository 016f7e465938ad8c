cfia_loop
.include circuit/cfia.sp

* the leaves of cfia are placed here, as in the parent, so the loop can be broken at
* the outputs between cfia_amp and cfia_core; double injection (voltage then current)
* gives the loop gain with both sides loaded as in place

* supply, input at the bridge common mode through 2.5 kohm
vsupply vdd_chip 0 {vdd}
vground vss_chip 0 0
vin_p source_p 0 {vexc / 2}
vin_n source_n 0 {vexc / 2}
rin_p source_p held_p 2.5k
rin_n source_n held_n 2.5k

* bench-only input offset, sets the output level for each loop reading
vhold_p inp held_p dc 0
vhold_n held_n inn dc 0
vcm_source vcm_lo 0 0.3
vsum sum 0 0.3

* bias block, ota output loaded by the ota bias diode
xbias vdd_chip vss_chip ib_cfia ib_ota vcm_mid bias
xload_ota ib_ota ib_ota vss_chip vss_chip sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u

* choppers static
vchop chop 0 {vdd}
vchopb chopb 0 0

xcore vdd_chip vss_chip inp inn core_p core_n fbp fbn cms xp xn vbt chop chopb cfia_core
xamp vdd_chip vss_chip xp xn amp_p amp_n cms vcm_lo ib_cfia vbt chop chopb cfia_amp

* loop break, differential or common-mode injection set in .control
vinj_p amp_p core_p dc 0 ac 0
vinj_n amp_n core_n dc 0 ac 0
iinj_p 0 core_p dc 0 ac 0
iinj_n 0 core_n dc 0 ac 0

* int1 input network, static phase set by vph
vph ph 0 {vdd}
vphb phb 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
xap_n amp_p ph ap vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xap_p amp_p phb ap vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xan_n amp_n ph an vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xan_p amp_n phb an vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcs_p ap bp cap_cmim w=18.2u l=18.2u
xcs_n an bn cap_cmim w=18.2u l=18.2u
xbp_n bp ph vcm_lo vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbp_p bp phb vcm_lo vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbn_n bn ph vcm_lo vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbn_p bn phb vcm_lo vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsh_n ap ph2 an vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsh_p ap ph2b an vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsp_n bp ph2 sum vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsp_p bp ph2b sum vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsn_n bn ph2 sum vss_chip sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsn_p bn ph2b sum vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* bench-only dc paths for the plates left floating in ph2
rfloat_ap ap vcm_lo 1e12
rfloat_an an vcm_lo 1e12

.control
set num_threads=1
set op_good = 0
set crossings = 0
set pm_min = 180
set cm_pm_min = 180
set gain_min = 200
foreach phase 1 2
  if $phase = 2
    let vdd_level = v(vdd_chip)
    alter vph dc = 0
    alter vphb dc = $&vdd_level
    alter vph2 dc = $&vdd_level
    alter vph2b dc = 0
  end

* output held at 0 and at +-0.3 V differential
  foreach level 0 0.3 -0.3
    let hold = $level / 40
    alter vhold_p dc = $&hold
    alter vhold_n dc = $&hold

* operating point asserted first, no figure unless it holds everywhere
    op
    let out_cm = (v(amp_p) + v(amp_n)) / 2
    let out_diff = v(amp_p) - v(amp_n)
    let cm_error_mv = (out_cm - 0.3) * 1e3
    let level_error_mv = (out_diff - $level) * 1e3
    let x_level = v(xp)
    let current_ua = -i(vsupply) * 1e6
    let core_ua = @n.xbias.xmn2.nsg13_lv_nmos[ids] * 1e6
    let op_ok = abs(cm_error_mv) lt 50 and abs(level_error_mv) lt 50 and current_ua gt 150 and current_ua lt 550 and core_ua gt 5
    echo "phase = $phase, output = $level V"
    print cm_error_mv level_error_mv x_level current_ua core_ua op_ok
    if op_ok
      let count = $op_good + 1
      set op_good = "$&count"

* 180: differential loop, 0: common-mode loop
      foreach sign 180 0
* voltage injection
        alter @vinj_p[acmag] = 1
        alter @vinj_n[acmag] = 1
        alter @vinj_n[acphase] = $sign
        alter @iinj_p[acmag] = 0
        alter @iinj_n[acmag] = 0
        ac dec 20 1k 1g
        let tv = -v(amp_p) / v(core_p)
        set voltage_plot = $curplot
* current injection
        alter @vinj_p[acmag] = 0
        alter @vinj_n[acmag] = 0
        alter @iinj_p[acmag] = 1
        alter @iinj_n[acmag] = 1
        alter @iinj_n[acphase] = $sign
        ac dec 20 1k 1g
        let iy = -i(vinj_p)
        let ti = iy / (1 - iy)
        let tv = {$voltage_plot}.tv
        let tl = (tv * ti - 1) / (tv + ti + 2)
        let tmag = db(tl)
        let tph = 180 / pi * cph(tl)
        let ugf_hz = -1
        meas ac ugf_hz when tmag=0 fall=1
        let gain_1k_db = tmag[0]
        if ugf_hz gt 0
          meas ac ph_ugf find tph at=$&ugf_hz
          let pm = 180 + ph_ugf
* fold the unwrapped phase into -180..180 deg around the crossing
          while pm gt 180
            let pm = pm - 360
          end
          while pm lt -180
            let pm = pm + 360
          end
          let count = $crossings + 1
          set crossings = "$&count"
          echo "loop $sign, phase $phase, output $level V: crossing $&ugf_hz Hz, margin $&pm deg, $&gain_1k_db dB at 1 kHz"
          if $sign = 180
            let worst = $pm_min
            if pm lt worst
              set pm_min = "$&pm"
            end
            let worst = $gain_min
            if gain_1k_db lt worst
              set gain_min = "$&gain_1k_db"
            end
          else
            let worst = $cm_pm_min
            if pm lt worst
              set cm_pm_min = "$&pm"
            end
          end
        else
          echo "loop $sign, phase $phase, output $level V: no unity-gain crossing"
        end
        alter @iinj_p[acmag] = 0
        alter @iinj_n[acmag] = 0
      end
    end
  end
end

if $op_good = 6
  if $crossings = 12
    echo "pm_deg = $pm_min"
    echo "cm_pm_deg = $cm_pm_min"
    echo "loop_gain_db = $gain_min"
  else
    echo "a loop has no unity-gain crossing, no margin figure"
  end
else
  echo "operating point out of its window, no margin figure"
end
.endc
.end
