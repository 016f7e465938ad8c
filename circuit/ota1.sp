.subckt ota1 VDD VSS INP INN OUTP OUTN VCM_MID IB PH1 PH1B PH2 PH2B

* bias
xmn_ib IB IB VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3p ad=3p ps=21u pd=21u ; same density as the sinks, so IB sets them
xmn_pbias vbp IB VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3p ad=3p ps=21u pd=21u ; 10 uA into the pmos diode
xmp_pbias vbp vbp VDD VDD sg13_lv_pmos w=10u l=1u ng=2 as=3p ad=3p ps=21u pd=21u ; same density as tail and loads
xmp_ncas vcasn vbp VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; 5 uA for the nmos cascode bias
xmn_ncas vcasn vcasn ncas_foot VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; cascode density
xr_ncas ncas_foot VSS VSS rppd w=0.5u l=54u ; 28 kOhm, 0.18 V for the sinks, tracks the bias current
xmn_pcas vcasp IB VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; 5 uA for the pmos cascode bias
xmp_pcas vcasp vcasp pcas_foot VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; cascode density
xr_pcas VDD pcas_foot VSS rppd w=0.5u l=65u ; 34 kOhm, 0.2 V for the loads

* input pair
xmp_tail tail vbp VDD VDD sg13_lv_pmos w=60u l=1u ng=6 as=18p ad=18p ps=126u pd=126u ; 60 uA
xmp_inp fold_n INP tail tail sg13_lv_pmos w=40u l=0.4u ng=4 as=12p ad=12p ps=84u pd=84u ; weak inversion for gm, body at source for headroom
xmp_inn fold_p INN tail tail sg13_lv_pmos w=40u l=0.4u ng=4 as=12p ad=12p ps=84u pd=84u ; same as mp_inp

* folding sinks
xmn_sink_p fold_p IB VSS VSS sg13_lv_nmos w=17.5u l=2u ng=2 as=5.3p ad=5.3p ps=37u pd=37u ; fixed 17.5 uA, trimmed for output common mode
xmn_sink_n fold_n IB VSS VSS sg13_lv_nmos w=17.5u l=2u ng=2 as=5.3p ad=5.3p ps=37u pd=37u ; fixed 17.5 uA, trimmed for output common mode
xmn_cmfb_p fold_p control_gate VSS VSS sg13_lv_nmos w=30u l=2u ng=3 as=9p ad=9p ps=63u pd=63u ; 30 uA set by the cmfb, the larger share keeps the output common mode within 10 mV
xmn_cmfb_n fold_n control_gate VSS VSS sg13_lv_nmos w=30u l=2u ng=3 as=9p ad=9p ps=63u pd=63u ; 30 uA set by the cmfb, the larger share keeps the output common mode within 10 mV

* cascodes and loads
xmn_cas_p OUTP vcasn fold_p VSS sg13_lv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=42u pd=42u ; 1 um for output resistance
xmn_cas_n OUTN vcasn fold_n VSS sg13_lv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=42u pd=42u ; 1 um for output resistance
xmp_cas_p OUTP vcasp load_p VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6p ad=6p ps=42u pd=42u ; 20 uA
xmp_cas_n OUTN vcasp load_n VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6p ad=6p ps=42u pd=42u ; 20 uA
xmp_load_p load_p vbp VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=6p ad=6p ps=42u pd=42u ; 20 uA
xmp_load_n load_n vbp VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=6p ad=6p ps=42u pd=42u ; 20 uA

* cmfb sense
xr_break control control_gate VSS rppd w=1u l=2u ; about 500 Ohm, the loop benches break the cmfb loop across it
xc_sense_p OUTP control cap_cmim w=10u l=10u ; 150 fF
xc_sense_n OUTN control cap_cmim w=10u l=10u ; 150 fF

* cmfb refresh
xc_ref_p ref_top_p ref_bot_p cap_cmim w=6u l=6u ; 54 fF
xc_ref_n ref_top_n ref_bot_n cap_cmim w=6u l=6u ; 54 fF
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
