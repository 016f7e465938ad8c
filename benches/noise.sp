noise
.include circuit/cfia.sp

* keep the sparse solver, because klu breaks .noise
.options sparse

* supply
vsupply vdd_chip 0 {vdd}
vground vss_chip 0 0

* bias block, ota output loaded by the ota bias diode
xbias vdd_chip vss_chip ib_cfia ib_ota vcm_mid bias
xload_ota ib_ota ib_ota vss_chip vss_chip sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u

* bridge as 2.5 kohm noiseless sources at vexc/2, signal in series on the positive side
vbridge bridge 0 {vexc / 2}
vsignal bridge source_p dc 0 ac 1
rin_p source_p inp 2.5k noisy=0
rin_n bridge inn 2.5k noisy=0

* low common mode reference, noiseless
vcm_source cm_source 0 0.3
rcm cm_source vcm_lo 1k noisy=0

* choppers static
vchop chop 0 {vdd}
vchopb chopb 0 0

xcfia vdd_chip vss_chip inp inn outp outn vcm_lo ib_cfia chop chopb cfia

* int1 input network in ph1, noiseless switch resistance
rload_p outp ap 500 noisy=0
rload_n outn an 500 noisy=0
xcs_p ap vcm_lo cap_cmim w=18.2u l=18.2u
xcs_n an vcm_lo cap_cmim w=18.2u l=18.2u

.control
set num_threads=1

* operating point asserted first, no figure unless it holds
op
let out_cm = (v(outp) + v(outn)) / 2
let cm_error_mv = (out_cm - 0.3) * 1e3
let offset_mv = (v(outp) - v(outn)) * 1e3
let current_ua = -i(vsupply) * 1e6
let core_ua = @n.xbias.xmn2.nsg13_lv_nmos[ids] * 1e6
let op_ok = abs(cm_error_mv) lt 50 and abs(offset_mv) lt 50 and current_ua gt 150 and current_ua lt 500 and core_ua gt 5
print cm_error_mv offset_mv current_ua core_ua op_ok

if op_ok
  * white band, 175 to 225 kHz
  noise v(outp, outn) vsignal lin 11 175k 225k
  setplot noise1
  let density = inoise_spectrum
  let vn_nv = sqrt(mean(density * density)) * 1e9
  print vn_nv

  * flicker share at 200 kHz from a 1/f fit between 50 kHz and 800 kHz
  noise v(outp, outn) vsignal lin 2 50k 800k
  setplot noise3
  let power = inoise_spectrum * inoise_spectrum
  let flicker = (power[0] - power[1]) / (1 / 50e3 - 1 / 800e3)
  let white = power[1] - flicker / 800e3
  let flicker_share = (flicker / 200e3) / (white + flicker / 200e3)
  print flicker_share

  * density curve for the datasheet
  noise v(outp, outn) vsignal dec 10 1k 10meg
  setplot noise5
  set wr_singlescale
  set wr_vecnames
  wrdata noise_density.data inoise_spectrum
else
  echo "operating point out of its window, no noise figure"
end
.endc
.end
