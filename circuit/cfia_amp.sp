.subckt cfia_amp VDD VSS XP XN OUTP OUTN CMS VCM_LO IB_CFIA VBT CK CKB

* bias input and tail reference
xmb1 IB_CFIA IB_CFIA VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u ; nmos unit of 10 uA
xmb2 VBT IB_CFIA VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u
xmb3 VBT VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u ; pmos unit of 10 uA

* pmos cascode bias, load drains 10 uA x 25 kohm below VDD
xmb6 VBPC IB_CFIA VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u
xmb7 VBPC VBPC PCR VDD sg13_lv_pmos w=20u l=2u ng=2 as=6p ad=6p ps=41.2u pd=41.2u ; cascode density at 10 uA
xrb2 VDD PCR VSS rppd w=1u l=96u ; 25 kohm

* sink reference, boosted replica cascode puts its drain at the folding node level
xmb8 VBS VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u ; pmos unit, sinks track the tails
xmb9 XR VBS VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u ; nmos unit
xmb10 VBS VGR XR VSS sg13_lv_nmos w=30u l=2u ng=3 as=9p ad=9p ps=61.2u pd=61.2u ; half the folding cascode at half its current
xmgr VGR XR SB VSS sg13_lv_nmos w=40u l=2.5u ng=4 as=12p ad=12p ps=81.2u pd=81.2u ; same as the cascode boosters
xmlgr VGR VBT VDD VDD sg13_lv_pmos w=16u l=8u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u

* fixed sinks, kept below the input pair and load current so outputs at VDD recover
xmsp XP VBS VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u m=4 ; four nmos units, one draw for the four
xmsn XN VBS VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u m=4

* sinks set by common-mode feedback
xmcp XP VCMFB VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u m=4 ; four nmos units, one draw for the four
xmcn XN VCMFB VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u m=4

* output chopper on the folding nodes
xmon1 XP CK CSP VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u ; under 200 ohm at 0.25 V
xmop1 XP CKB CSP VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xmon2 XN CK CSN VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xmop2 XN CKB CSN VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xmon3 XP CKB CSN VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xmop3 XP CK CSN VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xmon4 XN CKB CSP VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xmop4 XN CK CSP VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u

* folding cascodes, gain boosted
xmnc1 O1P VGP CSP VSS sg13_lv_nmos w=60u l=2u ng=6 as=18p ad=18p ps=121.2u pd=121.2u ; low vdsat, works near triode once boosted
xmnc2 O1N VGN CSN VSS sg13_lv_nmos w=60u l=2u ng=6 as=18p ad=18p ps=121.2u pd=121.2u ; low vdsat, works near triode once boosted

* cascode boosters, each holding its own folding node before the chopper
xmgp BX XP SB VSS sg13_lv_nmos w=40u l=2.5u ng=4 as=12p ad=12p ps=81.2u pd=81.2u ; its threshold sets the folding node, small gate on it for speed
xmgn BY XN SB VSS sg13_lv_nmos w=40u l=2.5u ng=4 as=12p ad=12p ps=81.2u pd=81.2u ; weak inversion keeps it below the second stage gate
xmlgp BX VBT VDD VDD sg13_lv_pmos w=16u l=8u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u ; 2.5 uA, long for match
xmlgn BY VBT VDD VDD sg13_lv_pmos w=16u l=8u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u

* gate chopper, follows the output chopper so each cascode takes the booster of its node
xmhn1 BX CK VGP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; gate load only, fast enough at 0.6 V
xmhp1 BX CKB VGP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmhn2 BY CK VGN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmhp2 BY CKB VGN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmhn3 BX CKB VGN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmhp3 BX CK VGN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmhn4 BY CKB VGP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmhp4 BY CK VGP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrsb SB VSS VSS rppd w=1u l=39u ; 10 kohm for four boosters lifts the folding node to the sinks' need

* first stage loads, 20 uA per side
xmlp LP VBT VDD VDD sg13_lv_pmos w=32u l=4u ng=4 as=9.6p ad=9.6p ps=65.2u pd=65.2u m=2 ; units at 128 um2 for flicker, one draw for the two
xmln LN VBT VDD VDD sg13_lv_pmos w=32u l=4u ng=4 as=9.6p ad=9.6p ps=65.2u pd=65.2u m=2

* load chopper
xmdp1 LP CKB PSP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u ; under 200 ohm at 0.85 V
xmdn1 LP CK PSP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmdp2 LN CKB PSN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmdn2 LN CK PSN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmdp3 LP CK PSN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmdn3 LP CKB PSN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmdp4 LN CK PSP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmdn4 LN CKB PSP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u

* load cascodes
xmpc1 O1P VBPC PSP VDD sg13_lv_pmos w=40u l=2u ng=4 as=12p ad=12p ps=81.2u pd=81.2u ; 80 um2 for offset
xmpc2 O1N VBPC PSN VDD sg13_lv_pmos w=40u l=2u ng=4 as=12p ad=12p ps=81.2u pd=81.2u ; 80 um2 for offset

* second stage
xmo1 OUTP O1P VSS VSS sg13_lv_nmos w=12u l=2u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u ; vgs keeps the cascode saturated
xmo2 OUTN O1N VSS VSS sg13_lv_nmos w=12u l=2u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u ; vgs keeps the cascode saturated
xmso1 OUTP VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u m=3 ; three pmos units, one draw for the three
xmso2 OUTN VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u m=3

* miller compensation
xrzp O1P ZP VSS rppd w=1u l=9.6u ; 2.5 kohm, above 1/gm of the second stage
xccp ZP OUTP cap_cmim w=33u l=33u ; 1.6 pF for a 3 MHz loop
xrzn O1N ZN VSS rppd w=1u l=9.6u
xccn ZN OUTN cap_cmim w=33u l=33u

* common-mode feedback, degenerated to keep its loop near the differential one
xmct1 CA VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u ; pmos unit
xmct2 CB VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xrd1 CA CMID VSS rppd w=0.5u l=125u ; 64 kohm, sets the common-mode loop near 2 MHz
xrd2 CMID CB VSS rppd w=0.5u l=125u ; 64 kohm
xmcf1 VCMFB CMS CA CA sg13_lv_pmos w=20u l=1u ng=2 as=6p ad=6p ps=41.2u pd=41.2u ; weak inversion for headroom
xmcf2 CMD VCM_LO CB CB sg13_lv_pmos w=20u l=1u ng=2 as=6p ad=6p ps=41.2u pd=41.2u
xmcd1 CR VCMFB VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u ; nmos unit, mirrors 1:4 per side
xmcc1 VCMFB VGC CR VSS sg13_lv_nmos w=30u l=2u ng=3 as=9p ad=9p ps=61.2u pd=61.2u ; boosted replica cascode, drain at the folding node level
xmgc VGC CR SB VSS sg13_lv_nmos w=40u l=2.5u ng=4 as=12p ad=12p ps=81.2u pd=81.2u ; same as the cascode boosters
xmlgc VGC VBT VDD VDD sg13_lv_pmos w=16u l=8u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmcd2 CMD CMD VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=1.8p ad=1.8p ps=13.2u pd=13.2u ; balances the pair

.ends cfia_amp
