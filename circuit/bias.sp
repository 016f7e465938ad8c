.subckt bias VDD VSS IB_CFIA IB_OTA VCM_MID

* beta multiplier core, K = 4
xmn1 vbn vbn VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; near weak inversion, 0.35 V gate at 1.08 V
xmn2 vbp vbn degen VSS sg13_lv_nmos w=32u l=2u ng=8 as=9.6p ad=9.6p ps=64.6u pd=64.6u ; four times mn1
xr1 degen VSS VSS rppd w=2u l=53u ; 6.9 kOhm sets 12 uA, wide for matching
xmp3 vbn vbp VDD VDD sg13_lv_pmos w=12u l=2u ng=6 as=3.6p ad=3.6p ps=24.6u pd=24.6u ; six 2 um units, long for supply rejection
xmp4 vbp vbp VDD VDD sg13_lv_pmos w=12u l=2u ng=6 as=3.6p ad=3.6p ps=24.6u pd=24.6u ; same as mp3

* output mirrors, 5/6 of the core
xmp5 IB_CFIA vbp VDD VDD sg13_lv_pmos w=10u l=2u ng=5 as=3p ad=3p ps=20.6u pd=20.6u ; five units, 10 uA at tt
xmp6 IB_OTA vbp VDD VDD sg13_lv_pmos w=10u l=2u ng=5 as=3p ad=3p ps=20.6u pd=20.6u ; five units, 10 uA at tt

* start-up
* sense stays high until mn1 conducts, so ms3 pulls vbp low only while the core is off
xms1 sense VSS VDD VDD sg13_lv_pmos w=0.15u l=30u as=0.045p ad=0.045p ps=0.9u pd=0.9u ; weak pull-up, under 1 uA at fast_cold
xms2 sense vbn VSS VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; overpowers ms1 once the core is on
xms3 vbp sense VSS VSS sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; injects tens of uA into mp4 at start

* vcm_mid divider
xrd1 VDD VCM_MID VSS rppd w=0.5u l=115u ; 60 kOhm, 10 uA in the pair
xrd2 VCM_MID VSS VSS rppd w=0.5u l=115u ; equal to rd1 for VDD/2
xcd1 VCM_MID VSS cap_cmim w=30u l=30u ; 1.4 pF, holds VCM_MID against CMFB kicks
xcd2 VCM_MID VSS cap_cmim w=30u l=30u
xcd3 VCM_MID VSS cap_cmim w=30u l=30u
xcd4 VCM_MID VSS cap_cmim w=30u l=30u

.ends
