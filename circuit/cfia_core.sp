.subckt cfia_core VDD VSS INP INN OUTP OUTN FBP FBN CMS XP XN VBT CK CKB

* input chopper
xmin1 INP CK GIP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u ; 100 ohm at 0.3 V
xmip1 INP CKB GIP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u ; balances injection
xmin2 INN CK GIN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmip2 INN CKB GIN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmin3 INP CKB GIN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmip3 INP CK GIN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmin4 INN CKB GIP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmip4 INN CK GIP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u

* feedback chopper
xmfn1 FBP CK GFP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u ; same as input chopper
xmfp1 FBP CKB GFP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmfn2 FBN CK GFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmfp2 FBN CKB GFN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmfn3 FBP CKB GFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmfp3 FBP CK GFN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmfn4 FBN CKB GFP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmfp4 FBN CK GFP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=9.2u pd=9.2u

* input pair
xmi1 XP GIP SI SI sg13_lv_pmos w=208u l=1.3u ng=16 as=62.4p ad=62.4p ps=417.2u pd=417.2u ; 270 um2 for flicker
xmi2 XN GIN SI SI sg13_lv_pmos w=208u l=1.3u ng=16 as=62.4p ad=62.4p ps=417.2u pd=417.2u ; 270 um2 for flicker

* feedback pair, drains crossed so the loop forces FBP-FBN to INP-INN
xmf1 XN GFP SF SF sg13_lv_pmos w=208u l=1.3u ng=16 as=62.4p ad=62.4p ps=417.2u pd=417.2u ; equal to input pair
xmf2 XP GFN SF SF sg13_lv_pmos w=208u l=1.3u ng=16 as=62.4p ad=62.4p ps=417.2u pd=417.2u ; equal to input pair

* input tail
xmti1 SI VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u ; unit of 10 uA, long for gain match
xmti2 SI VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmti3 SI VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmti4 SI VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmti5 SI VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmti6 SI VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u

* feedback tail
xmtf1 SF VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u ; unit of 10 uA, long for gain match
xmtf2 SF VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmtf3 SF VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmtf4 SF VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmtf5 SF VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmtf6 SF VBT VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u

* gain network, 19 units from OUTP to FBP
xrp1 OUTP RP1 VSS rppd w=2u l=9.4u ; 1.25 kohm unit, 2 um wide for ratio match
xrp2 RP1 RP2 VSS rppd w=2u l=9.4u
xrp3 RP2 RP3 VSS rppd w=2u l=9.4u
xrp4 RP3 RP4 VSS rppd w=2u l=9.4u
xrp5 RP4 RP5 VSS rppd w=2u l=9.4u
xrp6 RP5 RP6 VSS rppd w=2u l=9.4u
xrp7 RP6 RP7 VSS rppd w=2u l=9.4u
xrp8 RP7 RP8 VSS rppd w=2u l=9.4u
xrp9 RP8 RP9 VSS rppd w=2u l=9.4u
xrp10 RP9 RP10 VSS rppd w=2u l=9.4u
xrp11 RP10 RP11 VSS rppd w=2u l=9.4u
xrp12 RP11 RP12 VSS rppd w=2u l=9.4u
xrp13 RP12 RP13 VSS rppd w=2u l=9.4u
xrp14 RP13 RP14 VSS rppd w=2u l=9.4u
xrp15 RP14 RP15 VSS rppd w=2u l=9.4u
xrp16 RP15 RP16 VSS rppd w=2u l=9.4u
xrp17 RP16 RP17 VSS rppd w=2u l=9.4u
xrp18 RP17 RP18 VSS rppd w=2u l=9.4u
xrp19 RP18 FBP VSS rppd w=2u l=9.4u

* gain network, two units across the centre
xrc1 FBP CMS VSS rppd w=2u l=9.4u
xrc2 CMS FBN VSS rppd w=2u l=9.4u

* gain network, 19 units from FBN to OUTN
xrn1 OUTN RN1 VSS rppd w=2u l=9.4u
xrn2 RN1 RN2 VSS rppd w=2u l=9.4u
xrn3 RN2 RN3 VSS rppd w=2u l=9.4u
xrn4 RN3 RN4 VSS rppd w=2u l=9.4u
xrn5 RN4 RN5 VSS rppd w=2u l=9.4u
xrn6 RN5 RN6 VSS rppd w=2u l=9.4u
xrn7 RN6 RN7 VSS rppd w=2u l=9.4u
xrn8 RN7 RN8 VSS rppd w=2u l=9.4u
xrn9 RN8 RN9 VSS rppd w=2u l=9.4u
xrn10 RN9 RN10 VSS rppd w=2u l=9.4u
xrn11 RN10 RN11 VSS rppd w=2u l=9.4u
xrn12 RN11 RN12 VSS rppd w=2u l=9.4u
xrn13 RN12 RN13 VSS rppd w=2u l=9.4u
xrn14 RN13 RN14 VSS rppd w=2u l=9.4u
xrn15 RN14 RN15 VSS rppd w=2u l=9.4u
xrn16 RN15 RN16 VSS rppd w=2u l=9.4u
xrn17 RN16 RN17 VSS rppd w=2u l=9.4u
xrn18 RN17 RN18 VSS rppd w=2u l=9.4u
xrn19 RN18 FBN VSS rppd w=2u l=9.4u

.ends cfia_core
