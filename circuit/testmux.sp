.subckt testmux VDD VSS BRP BRN INP INN VREFP VREFN VCM_LO SER SERB SHORT SHORTB STEP STEPB

* series switches
xmsp BRP SER INP VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.5p ad=3p ps=21.8u pd=1.2u ; 120 ohm at slow_cold, 5% of the 2.5 kohm source
xmspb BRP SERB INP VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=1.2p ps=9.2u pd=0.6u ; weak at 0.3 V, kept small for input capacitance
xmsn BRN SER INN VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.5p ad=3p ps=21.8u pd=1.2u
xmsnb BRN SERB INN VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=1.2p ps=9.2u pd=0.6u

* short switches
xmhp INP SHORT VCM_LO VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; gate current only, small for low leakage
xmhpb INP SHORTB VCM_LO VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmhn INN SHORT VCM_LO VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmhnb INN SHORTB VCM_LO VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* step switches
xmtp INP STEP STEP_PLUS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; same as the short switches
xmtpb INP STEPB STEP_PLUS VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmtn INN STEP STEP_MINUS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmtnb INN STEPB STEP_MINUS VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* reference string, VREFP, Ra, Rb/2, VCM_LO, Rb/2, Ra, VREFN with Rb/(2 Ra + Rb) = 1/80
* lengths are solved with the 35 ohm head of each instance, so the ratio holds where sheet resistance moves
xra_high1 VREFP HIGH1 VSS rppd w=2u l=67.21u ; 8.72 kohm, five make Ra = 79 x Rb/2
xra_high2 HIGH1 HIGH2 VSS rppd w=2u l=67.21u
xra_high3 HIGH2 HIGH3 VSS rppd w=2u l=67.21u
xra_high4 HIGH3 HIGH4 VSS rppd w=2u l=67.21u
xra_high5 HIGH4 STEP_PLUS VSS rppd w=2u l=67.21u
xrb_high STEP_PLUS VCM_LO VSS rppd w=2u l=4u ; 552 ohm, head is 6% of it and tracks to 0.6% over corners
xrb_low VCM_LO STEP_MINUS VSS rppd w=2u l=4u
xra_low1 STEP_MINUS LOW1 VSS rppd w=2u l=67.21u
xra_low2 LOW1 LOW2 VSS rppd w=2u l=67.21u
xra_low3 LOW2 LOW3 VSS rppd w=2u l=67.21u
xra_low4 LOW3 LOW4 VSS rppd w=2u l=67.21u
xra_low5 LOW4 VREFN VSS rppd w=2u l=67.21u

* decoupling
xcm1 VCM_LO VSS cap_cmim w=30u l=30u ; 1.4 pF each, holds VCM_LO against CMFB and int1 kicks
xcm2 VCM_LO VSS cap_cmim w=30u l=30u
xcm3 VCM_LO VSS cap_cmim w=30u l=30u
xcm4 VCM_LO VSS cap_cmim w=30u l=30u
xcp STEP_PLUS VSS cap_cmim w=30u l=30u ; absorbs CFIA input chopper charge in step mode
xcn STEP_MINUS VSS cap_cmim w=30u l=30u

.ends testmux
