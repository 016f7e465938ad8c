.subckt ota2 VDD VSS INP INN OUTP OUTN VCM_MID IB PH1 PH1B PH2 PH2B

* bias
xmn_ib IB IB VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u ; 5 um fingers, like every mirror from it
xmn_pbias_cas vbp vcasn pbias_mid VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; holds the mirror drain near the sinks' voltage, since nmos gain is low
xmn_pbias pbias_mid IB VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; 2.5 uA into the pmos diode
xmp_pbias vbp vbp VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; tail density
xmn_lbias_cas vbl vcasn lbias_foot VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=11u pd=11u
xmn_lbias lbias_foot IB VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; 2.5 uA into the load diode
xmp_lbias lbias_mid vbl VDD VDD sg13_lv_pmos w=10u l=2u ng=2 as=3p ad=3p ps=21u pd=21u ; load density
xmp_lbias_cas vbl vcasp lbias_mid VDD sg13_lv_pmos w=15u l=1u ng=1 as=4.5p ad=4.5p ps=31u pd=31u ; gives the diode the loads' drain voltage
* feed the cascode gate bias from its own mirror, not from vbp, because vbp itself needs
* vcasn, and the two would hold each other off through a supply ramp
xmn_ref_sink vbr IB VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; 2.5 uA
xmp_ref_diode vbr vbr VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; tail density
xmp_ref vcasn vbr VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; 2.5 uA for the folding node reference
xmn_ref vcasn vcasn vref VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.75p ad=0.75p ps=6u pd=6u ; gate bias for the mirror and folding cascodes
xr_ref vref VSS VSS rppd w=0.5u l=85u ; 0.09 V cold to 0.15 V hot, folding nodes 0.14 to 0.20 V
xmn_pcas_cas vcasp vcasn pcas_mid VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=11u pd=11u
xmn_pcas pcas_mid IB VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; 2.5 uA for the pmos cascode bias
xmp_pcas vcasp vcasp pcas_foot VDD sg13_lv_pmos w=7.5u l=1u ng=1 as=2.25p ad=2.25p ps=16u pd=16u ; one gate voltage below xr_pcas
xr_pcas VDD pcas_foot VSS rppd w=0.5u l=160u ; 0.13 to 0.26 V across the loads

* input pair
xmp_tail tail vbp VDD VDD sg13_lv_pmos w=60u l=2u ng=12 as=18p ad=18p ps=121u pd=121u ; 30 uA
xmp_inp fold_n INP tail tail sg13_lv_pmos w=160u l=0.8u ng=16 as=48p ad=48p ps=321u pd=321u ; weak inversion for gm, long for folding node resistance, body at source for headroom
xmp_inn fold_p INN tail tail sg13_lv_pmos w=160u l=0.8u ng=16 as=48p ad=48p ps=321u pd=321u

* folding sinks
xmn_sink_p fold_p IB VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u ; fixed 10 uA, trimmed for output common mode over corners
xmn_sink_n fold_n IB VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u
xmn_cmfb_p fold_p control_gate VSS VSS sg13_lv_nmos w=30u l=2u ng=6 as=9p ad=9p ps=61u pd=61u ; 15 uA set by the cmfb
xmn_cmfb_n fold_n control_gate VSS VSS sg13_lv_nmos w=30u l=2u ng=6 as=9p ad=9p ps=61u pd=61u

* nmos cascodes
xmn_cas_p OUTP vcasn fold_p VSS sg13_lv_nmos w=20u l=1.5u ng=4 as=6p ad=6p ps=41u pd=41u ; long for gain, short enough for the folding pole
xmn_cas_n OUTN vcasn fold_n VSS sg13_lv_nmos w=20u l=1.5u ng=4 as=6p ad=6p ps=41u pd=41u

* pmos cascodes and loads
xmp_cas_p OUTP vcasp load_p VDD sg13_lv_pmos w=30u l=1u ng=6 as=9p ad=9p ps=61u pd=61u ; wide, so it stays saturated at the top of the swing
xmp_cas_n OUTN vcasp load_n VDD sg13_lv_pmos w=30u l=1u ng=6 as=9p ad=9p ps=61u pd=61u
xmp_load_p load_p vbl VDD VDD sg13_lv_pmos w=40u l=2u ng=8 as=12p ad=12p ps=81u pd=81u ; 10 uA, long for output resistance, wide for headroom
xmp_load_n load_n vbl VDD VDD sg13_lv_pmos w=40u l=2u ng=8 as=12p ad=12p ps=81u pd=81u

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
