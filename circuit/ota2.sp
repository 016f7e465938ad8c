.subckt ota2 VDD VSS INP INN OUTP OUTN VCM_MID IB VBP VBL VCASP VCASN PH1 PH1B PH2 PH2B

* input pair
xmp_tail tail VBP VDD VDD sg13_lv_pmos w=60u l=2u ng=12 as=18p ad=18p ps=121u pd=121u ; 30 uA
xmp_inp fold_n INP tail tail sg13_lv_pmos w=160u l=0.8u ng=16 as=48p ad=48p ps=321u pd=321u ; weak inversion for gm, long for folding node resistance, body at source for headroom
xmp_inn fold_p INN tail tail sg13_lv_pmos w=160u l=0.8u ng=16 as=48p ad=48p ps=321u pd=321u

* folding sinks
xmn_sink_p fold_p IB VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u ; fixed 10 uA, trimmed for output common mode over corners
xmn_sink_n fold_n IB VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u
xmn_cmfb_p fold_p control_gate VSS VSS sg13_lv_nmos w=30u l=2u ng=6 as=9p ad=9p ps=61u pd=61u ; 15 uA set by the cmfb
xmn_cmfb_n fold_n control_gate VSS VSS sg13_lv_nmos w=30u l=2u ng=6 as=9p ad=9p ps=61u pd=61u

* nmos cascodes
xmn_cas_p OUTP VCASN fold_p VSS sg13_lv_nmos w=10u l=1.5u ng=2 as=3p ad=3p ps=21u pd=21u ; narrow, so the folding nodes sit low under ota1's vcasn, long for gain
xmn_cas_n OUTN VCASN fold_n VSS sg13_lv_nmos w=10u l=1.5u ng=2 as=3p ad=3p ps=21u pd=21u

* pmos cascodes and loads
xmp_cas_p OUTP VCASP load_p VDD sg13_lv_pmos w=30u l=1u ng=6 as=9p ad=9p ps=61u pd=61u ; wide, so it stays saturated at the top of the swing
xmp_cas_n OUTN VCASP load_n VDD sg13_lv_pmos w=30u l=1u ng=6 as=9p ad=9p ps=61u pd=61u
xmp_load_p load_p VBL VDD VDD sg13_lv_pmos w=60u l=2u ng=12 as=18p ad=18p ps=121u pd=121u ; 10 uA at ota1's load density, long for output resistance
xmp_load_n load_n VBL VDD VDD sg13_lv_pmos w=60u l=2u ng=12 as=18p ad=18p ps=121u pd=121u

* cmfb sense
xr_break control control_gate VSS rppd w=1u l=2u ; about 500 Ohm, the loop benches break the cmfb loop across it
xc_sense_p OUTP control cap_cmim w=7u l=7u ; 74 fF
xc_sense_n OUTN control cap_cmim w=7u l=7u ; 74 fF

* cmfb refresh
xc_ref_p ref_top_p ref_bot_p cap_cmim w=4.2u l=4.2u ; 26 fF
xc_ref_n ref_top_n ref_bot_n cap_cmim w=4.2u l=4.2u ; 26 fF
xsw_out_pn ref_top_p PH1 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; shares in ph1
xsw_out_pp ref_top_p PH1B OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsw_out_nn ref_top_n PH1 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsw_out_np ref_top_n PH1B OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsw_ctl_pn ref_bot_p PH1 control VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsw_ctl_pp ref_bot_p PH1B control VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsw_ctl_nn ref_bot_n PH1 control VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsw_ctl_np ref_bot_n PH1B control VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsw_mid_pn ref_top_p PH2 VCM_MID VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; refreshes in ph2
xsw_mid_pp ref_top_p PH2B VCM_MID VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsw_mid_nn ref_top_n PH2 VCM_MID VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsw_mid_np ref_top_n PH2B VCM_MID VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsw_bias_pn ref_bot_p PH2 IB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsw_bias_pp ref_bot_p PH2B IB VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsw_bias_nn ref_bot_n PH2 IB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsw_bias_np ref_bot_n PH2B IB VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends
