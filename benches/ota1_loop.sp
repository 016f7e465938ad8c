ota1_loop
* loop gain by middlebrook double injection (voltage and current) at the outputs,
* differential injection for pm_deg and common-mode injection for cm_pm_deg,
* in two copies held in the ph1 (a) and ph2 (b) connections

* supplies and references
vsup VDD 0 {vdd}
vss VSS 0 0
vlo vcm_lo 0 0.3
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vset vset 0 0
vhi hi 0 {vdd}
vrt rt 0 1
xrt rt 0 0 rppd w=1u l=2u ; copy of the cell's break resistor, measures it

* one bias block per copy, the cfia output loaded by its bias diode
xbias_a VDD VSS ib_cfia_a ib_a mid_a bias
xload_cfia_a ib_cfia_a ib_cfia_a VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u
xbias_b VDD VSS ib_cfia_b ib_b mid_b bias
xload_cfia_b ib_cfia_b ib_cfia_b VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u

* copy a: ph1 connection
vdd_a VDD sup_a 0
vib_a ib_a ibo_a 0
xa sup_a VSS ina_p ina_n oa_p oa_n mid_a ibo_a vbp_a vbl_a vcasp_a vcasn_a hi VSS VSS hi ota1
vsa_p xa_p oa_p 0
vsa_n xa_n oa_n 0
bva_p fa_p xa_p v = v(mvd)
bva_n fa_n xa_n v = -v(mvd)
bia_p 0 oa_p i = v(mid)
bcv_a xa.control xa.control_gate i = v(mvc)
bci_a 0 xa.control i = v(mic)
bia_n 0 oa_n i = -v(mid)
cia_p ina_n fa_p 2p
cia_n ina_p fa_n 2p
cwa_ip ina_p 0 30f
cwa_in ina_n 0 30f
cla_p fa_p vcm_lo 0.28p ; int2 sampling cap 0.25 pF and 30 fF wire
cla_n fa_n vcm_lo 0.28p
* bench-only dc paths, open above 1 Hz (review finding r1)
bdia_p dia_p 0 v = 0.3 - 0.5*(v(oa_p) - v(oa_n) - v(vset))
bdia_n dia_n 0 v = 0.3 + 0.5*(v(oa_p) - v(oa_n) - v(vset))
ldia_p ina_p dia_p 1e12
ldia_n ina_n dia_n 1e12
bdc_a dc_a 0 v = 0.5*(v(oa_p) + v(oa_n)) - v(mid_a) + v(ib_a)
ldc_a xa.control dc_a 1e12

* copy b: ph2 connection
vdd_b VDD sup_b 0
vib_b ib_b ibo_b 0
xb sup_b VSS inb_p inb_n ob_p ob_n mid_b ibo_b vbp_b vbl_b vcasp_b vcasn_b VSS hi hi VSS ota1
vsb_p xb_p ob_p 0
vsb_n xb_n ob_n 0
bvb_p fb_p xb_p v = v(mvd)
bvb_n fb_n xb_n v = -v(mvd)
bib_p 0 ob_p i = v(mid)
bcv_b xb.control xb.control_gate i = v(mvc)
bci_b 0 xb.control i = v(mic)
bib_n 0 ob_n i = -v(mid)
cib_p inb_n fb_p 2p
cib_n inb_p fb_n 2p
cwb_ip inb_p 0 30f
cwb_in inb_n 0 30f
csb_p inb_p plates_b 0.5p ; input cap, free plates shorted in ph2
csb_n inb_n plates_b 0.5p
cdb_p inb_p vrefp 0.5p ; dac cap
cdb_n inb_n vrefn 0.5p
clb_p fb_p 0 0.03p
clb_n fb_n 0 0.03p
lpl_b plates_b vcm_lo 1e12
* bench-only dc paths, open above 1 Hz (review finding r1)
bdib_p dib_p 0 v = 0.3 - 0.5*(v(ob_p) - v(ob_n) - v(vset))
bdib_n dib_n 0 v = 0.3 + 0.5*(v(ob_p) - v(ob_n) - v(vset))
ldib_p inb_p dib_p 1e12
ldib_n inb_n dib_n 1e12
bdc_b dc_b 0 v = 0.5*(v(ob_p) + v(ob_n)) - v(mid_b) + v(ib_b)
ldc_b xb.control dc_b 1e12

* starting guesses for the operating point
.nodeset v(oa_p)=0.55 v(oa_n)=0.55 v(ob_p)=0.55 v(ob_n)=0.55 v(ina_p)=0.3 v(ina_n)=0.3 v(inb_p)=0.3 v(inb_n)=0.3
.nodeset v(xa.gate_p)=0.6 v(xa.gate_n)=0.6 v(xb.gate_p)=0.6 v(xb.gate_n)=0.6 v(vcasn_a)=0.55 v(vcasn_b)=0.55
.nodeset v(xa.control)=0.3 v(xb.control)=0.3 v(xa.fold_p)=0.2 v(xa.fold_n)=0.2 v(xb.fold_p)=0.2 v(xb.fold_n)=0.2

* injection masters
vmvd mvd 0 dc 0 ac 0
vmvc mvc 0 dc 0 ac 0
vmid mid 0 dc 0 ac 0
vmic mic 0 dc 0 ac 0

.control
set num_threads=1
save all
op
let vcm_a = 0.5*(v(oa_p) + v(oa_n))
let vcm_b = 0.5*(v(ob_p) + v(ob_n))
let vin_a = 0.5*(v(ina_p) + v(ina_n))
let vin_b = 0.5*(v(inb_p) + v(inb_n))
let err_out_a = vcm_a - v(mid_a)
let err_out_b = vcm_b - v(mid_b)
let err_in_a = vin_a - 0.3
let err_in_b = vin_b - 0.3
let vod_a = v(oa_p) - v(oa_n)
let vod_b = v(ob_p) - v(ob_n)
let i_ua = 1e6*(i(vdd_a) + i(vib_a))
let op_ok = (abs(err_out_a) lt 0.01) and (abs(err_out_b) lt 0.01) and (abs(err_in_a) lt 0.01) and (abs(err_in_b) lt 0.01) and (abs(vod_a) lt 0.01) and (abs(vod_b) lt 0.01)
print vin_a vin_b vcm_a vcm_b v(mid_a) err_out_a err_out_b vod_a vod_b i_ua op_ok
let rbreak = -1/i(vrt)
set rb = "$&rbreak"
print rbreak
print v(xa.fold_p) v(xa.load_p) v(xa.tail) v(xa.control) v(ib_a) v(xa.vref) v(vcasn_a) v(vcasp_a)

* no figure unless the operating point holds
if op_ok
  alter vmvd acmag = 1
  ac dec 20 1k 10g
  alter vmvd acmag = 0
  alter vmid acmag = 1
  ac dec 20 1k 10g
  alter vmid acmag = 0
  alter vmvc acmag = 1
  ac dec 20 1k 10g
  alter vmvc acmag = 0
  alter vmic acmag = 1
  ac dec 20 1k 10g
  setplot ac4
  let rb = $rb
  let tv_dm_a = -ac1.v(oa_p)/ac1.v(fa_p)
  let if_dm_a = -ac2.i(vsa_p)
  let tv_dm_b = -ac1.v(ob_p)/ac1.v(fb_p)
  let if_dm_b = -ac2.i(vsb_p)
  let tv_cm_a = -ac3.v(xa.control)/(ac3.v(xa.control) + rb)
  let if_cm_a = (ac4.v(xa.control) - ac4.v(xa.control_gate))/rb
  let tv_cm_b = -ac3.v(xb.control)/(ac3.v(xb.control) + rb)
  let if_cm_b = (ac4.v(xb.control) - ac4.v(xb.control_gate))/rb

  * margins of the four loops, ph1 (a) and ph2 (b)
  set crossings = 0
  foreach loop dm_a dm_b cm_a cm_b
    let tv = tv_{$loop}
    let i_f = if_{$loop}
    let ti = (1 - i_f)/i_f
    let t = (tv*ti - 1)/(tv + ti + 2)
    let mag = abs(t)
    let ph = 180/pi*cph(t)
    let ph0 = ph[0]
    let ph = ph - 360*floor((ph0 + 180)/360)
    let ugf = 0
    let pm = 0
    meas ac ugf when mag=1 fall=1
    if ugf > 0
      meas ac phx find ph at=ugf
      let pm = 180 + phx
      let count = $crossings + 1
      set crossings = "$&count"
    end
    let low_db = 20*log10(mag[0])
    echo "$loop: ugf = $&ugf pm = $&pm low-frequency loop gain db = $&low_db"
    let pm_{$loop} = pm
  end
  let pm_deg = pm_dm_a
  if pm_dm_b < pm_deg
    let pm_deg = pm_dm_b
  end
  let cm_pm_deg = pm_cm_a
  if pm_cm_b < cm_pm_deg
    let cm_pm_deg = pm_cm_b
  end
  set pm_figure = "$&pm_deg"
  set cm_pm_figure = "$&cm_pm_deg"

  * dc gain over +-0.3 V differential output, copy a
  dc vset -0.36 0.36 0.02
  let vod = v(oa_p) - v(oa_n)
  let vid = v(ina_p) - v(ina_n)
  let gain = deriv(vod)/deriv(vid)
  let gain_db = 200
  let inside = 0
  let k = 0
  while k < length(vod)
    if abs(vod[k]) <= 0.305
      let inside = inside + 1
      if 20*log10(abs(gain[k])) < gain_db
        let gain_db = 20*log10(abs(gain[k]))
      end
    end
    let k = k + 1
  end
  let gain0_db = 20*log10(abs(gain[18]))
  print vod vid gain
  if $crossings = 4
    echo "pm_deg = $pm_figure"
    echo "cm_pm_deg = $cm_pm_figure"
  else
    echo "a loop has no unity-gain crossing, no margin figure"
  end
* a sweep that fell short of the swing prints no gain
  if inside >= 30
    echo "dc_gain_db = $&gain_db"
  else
    echo "the dc sweep covered $&inside points of the swing, no gain figure"
  end
  echo "gain0_db = $&gain0_db"
else
  echo "operating point out of its window, no figure"
end
.endc
.end
