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

* upper string, 79 units from VREFP to the plus tap
xrh1 VREFP HIGH1 VSS rppd w=2u l=2u ; 290 ohm unit, 2 um wide for ratio match, 160 units keep 8 uA
xrh2 HIGH1 HIGH2 VSS rppd w=2u l=2u
xrh3 HIGH2 HIGH3 VSS rppd w=2u l=2u
xrh4 HIGH3 HIGH4 VSS rppd w=2u l=2u
xrh5 HIGH4 HIGH5 VSS rppd w=2u l=2u
xrh6 HIGH5 HIGH6 VSS rppd w=2u l=2u
xrh7 HIGH6 HIGH7 VSS rppd w=2u l=2u
xrh8 HIGH7 HIGH8 VSS rppd w=2u l=2u
xrh9 HIGH8 HIGH9 VSS rppd w=2u l=2u
xrh10 HIGH9 HIGH10 VSS rppd w=2u l=2u
xrh11 HIGH10 HIGH11 VSS rppd w=2u l=2u
xrh12 HIGH11 HIGH12 VSS rppd w=2u l=2u
xrh13 HIGH12 HIGH13 VSS rppd w=2u l=2u
xrh14 HIGH13 HIGH14 VSS rppd w=2u l=2u
xrh15 HIGH14 HIGH15 VSS rppd w=2u l=2u
xrh16 HIGH15 HIGH16 VSS rppd w=2u l=2u
xrh17 HIGH16 HIGH17 VSS rppd w=2u l=2u
xrh18 HIGH17 HIGH18 VSS rppd w=2u l=2u
xrh19 HIGH18 HIGH19 VSS rppd w=2u l=2u
xrh20 HIGH19 HIGH20 VSS rppd w=2u l=2u
xrh21 HIGH20 HIGH21 VSS rppd w=2u l=2u
xrh22 HIGH21 HIGH22 VSS rppd w=2u l=2u
xrh23 HIGH22 HIGH23 VSS rppd w=2u l=2u
xrh24 HIGH23 HIGH24 VSS rppd w=2u l=2u
xrh25 HIGH24 HIGH25 VSS rppd w=2u l=2u
xrh26 HIGH25 HIGH26 VSS rppd w=2u l=2u
xrh27 HIGH26 HIGH27 VSS rppd w=2u l=2u
xrh28 HIGH27 HIGH28 VSS rppd w=2u l=2u
xrh29 HIGH28 HIGH29 VSS rppd w=2u l=2u
xrh30 HIGH29 HIGH30 VSS rppd w=2u l=2u
xrh31 HIGH30 HIGH31 VSS rppd w=2u l=2u
xrh32 HIGH31 HIGH32 VSS rppd w=2u l=2u
xrh33 HIGH32 HIGH33 VSS rppd w=2u l=2u
xrh34 HIGH33 HIGH34 VSS rppd w=2u l=2u
xrh35 HIGH34 HIGH35 VSS rppd w=2u l=2u
xrh36 HIGH35 HIGH36 VSS rppd w=2u l=2u
xrh37 HIGH36 HIGH37 VSS rppd w=2u l=2u
xrh38 HIGH37 HIGH38 VSS rppd w=2u l=2u
xrh39 HIGH38 HIGH39 VSS rppd w=2u l=2u
xrh40 HIGH39 HIGH40 VSS rppd w=2u l=2u
xrh41 HIGH40 HIGH41 VSS rppd w=2u l=2u
xrh42 HIGH41 HIGH42 VSS rppd w=2u l=2u
xrh43 HIGH42 HIGH43 VSS rppd w=2u l=2u
xrh44 HIGH43 HIGH44 VSS rppd w=2u l=2u
xrh45 HIGH44 HIGH45 VSS rppd w=2u l=2u
xrh46 HIGH45 HIGH46 VSS rppd w=2u l=2u
xrh47 HIGH46 HIGH47 VSS rppd w=2u l=2u
xrh48 HIGH47 HIGH48 VSS rppd w=2u l=2u
xrh49 HIGH48 HIGH49 VSS rppd w=2u l=2u
xrh50 HIGH49 HIGH50 VSS rppd w=2u l=2u
xrh51 HIGH50 HIGH51 VSS rppd w=2u l=2u
xrh52 HIGH51 HIGH52 VSS rppd w=2u l=2u
xrh53 HIGH52 HIGH53 VSS rppd w=2u l=2u
xrh54 HIGH53 HIGH54 VSS rppd w=2u l=2u
xrh55 HIGH54 HIGH55 VSS rppd w=2u l=2u
xrh56 HIGH55 HIGH56 VSS rppd w=2u l=2u
xrh57 HIGH56 HIGH57 VSS rppd w=2u l=2u
xrh58 HIGH57 HIGH58 VSS rppd w=2u l=2u
xrh59 HIGH58 HIGH59 VSS rppd w=2u l=2u
xrh60 HIGH59 HIGH60 VSS rppd w=2u l=2u
xrh61 HIGH60 HIGH61 VSS rppd w=2u l=2u
xrh62 HIGH61 HIGH62 VSS rppd w=2u l=2u
xrh63 HIGH62 HIGH63 VSS rppd w=2u l=2u
xrh64 HIGH63 HIGH64 VSS rppd w=2u l=2u
xrh65 HIGH64 HIGH65 VSS rppd w=2u l=2u
xrh66 HIGH65 HIGH66 VSS rppd w=2u l=2u
xrh67 HIGH66 HIGH67 VSS rppd w=2u l=2u
xrh68 HIGH67 HIGH68 VSS rppd w=2u l=2u
xrh69 HIGH68 HIGH69 VSS rppd w=2u l=2u
xrh70 HIGH69 HIGH70 VSS rppd w=2u l=2u
xrh71 HIGH70 HIGH71 VSS rppd w=2u l=2u
xrh72 HIGH71 HIGH72 VSS rppd w=2u l=2u
xrh73 HIGH72 HIGH73 VSS rppd w=2u l=2u
xrh74 HIGH73 HIGH74 VSS rppd w=2u l=2u
xrh75 HIGH74 HIGH75 VSS rppd w=2u l=2u
xrh76 HIGH75 HIGH76 VSS rppd w=2u l=2u
xrh77 HIGH76 HIGH77 VSS rppd w=2u l=2u
xrh78 HIGH77 HIGH78 VSS rppd w=2u l=2u
xrh79 HIGH78 STEP_PLUS VSS rppd w=2u l=2u

* centre, one unit each side of VCM_LO, so the taps sit at +-vref/160
xrc1 STEP_PLUS VCM_LO VSS rppd w=2u l=2u
xrc2 VCM_LO STEP_MINUS VSS rppd w=2u l=2u

* lower string, 79 units from the minus tap to VREFN
xrl1 STEP_MINUS LOW1 VSS rppd w=2u l=2u
xrl2 LOW1 LOW2 VSS rppd w=2u l=2u
xrl3 LOW2 LOW3 VSS rppd w=2u l=2u
xrl4 LOW3 LOW4 VSS rppd w=2u l=2u
xrl5 LOW4 LOW5 VSS rppd w=2u l=2u
xrl6 LOW5 LOW6 VSS rppd w=2u l=2u
xrl7 LOW6 LOW7 VSS rppd w=2u l=2u
xrl8 LOW7 LOW8 VSS rppd w=2u l=2u
xrl9 LOW8 LOW9 VSS rppd w=2u l=2u
xrl10 LOW9 LOW10 VSS rppd w=2u l=2u
xrl11 LOW10 LOW11 VSS rppd w=2u l=2u
xrl12 LOW11 LOW12 VSS rppd w=2u l=2u
xrl13 LOW12 LOW13 VSS rppd w=2u l=2u
xrl14 LOW13 LOW14 VSS rppd w=2u l=2u
xrl15 LOW14 LOW15 VSS rppd w=2u l=2u
xrl16 LOW15 LOW16 VSS rppd w=2u l=2u
xrl17 LOW16 LOW17 VSS rppd w=2u l=2u
xrl18 LOW17 LOW18 VSS rppd w=2u l=2u
xrl19 LOW18 LOW19 VSS rppd w=2u l=2u
xrl20 LOW19 LOW20 VSS rppd w=2u l=2u
xrl21 LOW20 LOW21 VSS rppd w=2u l=2u
xrl22 LOW21 LOW22 VSS rppd w=2u l=2u
xrl23 LOW22 LOW23 VSS rppd w=2u l=2u
xrl24 LOW23 LOW24 VSS rppd w=2u l=2u
xrl25 LOW24 LOW25 VSS rppd w=2u l=2u
xrl26 LOW25 LOW26 VSS rppd w=2u l=2u
xrl27 LOW26 LOW27 VSS rppd w=2u l=2u
xrl28 LOW27 LOW28 VSS rppd w=2u l=2u
xrl29 LOW28 LOW29 VSS rppd w=2u l=2u
xrl30 LOW29 LOW30 VSS rppd w=2u l=2u
xrl31 LOW30 LOW31 VSS rppd w=2u l=2u
xrl32 LOW31 LOW32 VSS rppd w=2u l=2u
xrl33 LOW32 LOW33 VSS rppd w=2u l=2u
xrl34 LOW33 LOW34 VSS rppd w=2u l=2u
xrl35 LOW34 LOW35 VSS rppd w=2u l=2u
xrl36 LOW35 LOW36 VSS rppd w=2u l=2u
xrl37 LOW36 LOW37 VSS rppd w=2u l=2u
xrl38 LOW37 LOW38 VSS rppd w=2u l=2u
xrl39 LOW38 LOW39 VSS rppd w=2u l=2u
xrl40 LOW39 LOW40 VSS rppd w=2u l=2u
xrl41 LOW40 LOW41 VSS rppd w=2u l=2u
xrl42 LOW41 LOW42 VSS rppd w=2u l=2u
xrl43 LOW42 LOW43 VSS rppd w=2u l=2u
xrl44 LOW43 LOW44 VSS rppd w=2u l=2u
xrl45 LOW44 LOW45 VSS rppd w=2u l=2u
xrl46 LOW45 LOW46 VSS rppd w=2u l=2u
xrl47 LOW46 LOW47 VSS rppd w=2u l=2u
xrl48 LOW47 LOW48 VSS rppd w=2u l=2u
xrl49 LOW48 LOW49 VSS rppd w=2u l=2u
xrl50 LOW49 LOW50 VSS rppd w=2u l=2u
xrl51 LOW50 LOW51 VSS rppd w=2u l=2u
xrl52 LOW51 LOW52 VSS rppd w=2u l=2u
xrl53 LOW52 LOW53 VSS rppd w=2u l=2u
xrl54 LOW53 LOW54 VSS rppd w=2u l=2u
xrl55 LOW54 LOW55 VSS rppd w=2u l=2u
xrl56 LOW55 LOW56 VSS rppd w=2u l=2u
xrl57 LOW56 LOW57 VSS rppd w=2u l=2u
xrl58 LOW57 LOW58 VSS rppd w=2u l=2u
xrl59 LOW58 LOW59 VSS rppd w=2u l=2u
xrl60 LOW59 LOW60 VSS rppd w=2u l=2u
xrl61 LOW60 LOW61 VSS rppd w=2u l=2u
xrl62 LOW61 LOW62 VSS rppd w=2u l=2u
xrl63 LOW62 LOW63 VSS rppd w=2u l=2u
xrl64 LOW63 LOW64 VSS rppd w=2u l=2u
xrl65 LOW64 LOW65 VSS rppd w=2u l=2u
xrl66 LOW65 LOW66 VSS rppd w=2u l=2u
xrl67 LOW66 LOW67 VSS rppd w=2u l=2u
xrl68 LOW67 LOW68 VSS rppd w=2u l=2u
xrl69 LOW68 LOW69 VSS rppd w=2u l=2u
xrl70 LOW69 LOW70 VSS rppd w=2u l=2u
xrl71 LOW70 LOW71 VSS rppd w=2u l=2u
xrl72 LOW71 LOW72 VSS rppd w=2u l=2u
xrl73 LOW72 LOW73 VSS rppd w=2u l=2u
xrl74 LOW73 LOW74 VSS rppd w=2u l=2u
xrl75 LOW74 LOW75 VSS rppd w=2u l=2u
xrl76 LOW75 LOW76 VSS rppd w=2u l=2u
xrl77 LOW76 LOW77 VSS rppd w=2u l=2u
xrl78 LOW77 LOW78 VSS rppd w=2u l=2u
xrl79 LOW78 VREFN VSS rppd w=2u l=2u

* decoupling
xcm1 VCM_LO VSS cap_cmim w=30u l=30u ; 1.4 pF each, holds VCM_LO against CMFB and int1 kicks
xcm2 VCM_LO VSS cap_cmim w=30u l=30u
xcm3 VCM_LO VSS cap_cmim w=30u l=30u
xcm4 VCM_LO VSS cap_cmim w=30u l=30u
xcp STEP_PLUS VSS cap_cmim w=30u l=30u ; absorbs CFIA input chopper charge in step mode
xcn STEP_MINUS VSS cap_cmim w=30u l=30u

.ends testmux
