.subckt ota1 VDD VSS INP INN OUTP OUTN VCM_MID IB VBP VBL VCASP VCASN PH1 PH1B PH2 PH2B

* bias, shared with ota2
xmn_ib IB IB VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u ; 5 um fingers, like every mirror from it
xmn_pbias_cas VBP VCASN pbias_mid VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3p ad=3p ps=21u pd=21u ; holds the mirror drain near the sinks' voltage, since nmos gain is low
xmn_pbias pbias_mid IB VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3p ad=3p ps=21u pd=21u ; 5 uA into the pmos diode
xmp_pbias VBP VBP VDD VDD sg13_lv_pmos w=10u l=2u ng=2 as=3p ad=3p ps=21u pd=21u ; tail density
xmn_lbias_cas VBL VCASN lbias_foot VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3p ad=3p ps=21u pd=21u
xmn_lbias lbias_foot IB VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3p ad=3p ps=21u pd=21u ; 5 uA into the load diode
xmp_lbias lbias_mid VBL VDD VDD sg13_lv_pmos w=30u l=2u ng=6 as=9p ad=9p ps=61u pd=61u ; load density
xmp_lbias_cas VBL VCASP lbias_mid VDD sg13_lv_pmos w=15u l=1u ng=1 as=4.5p ad=4.5p ps=31u pd=31u ; gives the diode the loads' drain voltage
* feed the cascode gate bias from its own mirror, not from vbp, because vbp itself needs
* vcasn, and the two would hold each other off through a supply ramp
xmn_ref_sink vbr IB VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; 2.5 uA
xmp_ref_diode vbr vbr VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; tail density
xmp_ref VCASN vbr VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; 2.5 uA for the folding node reference
xmn_ref VCASN VCASN vref VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.75p ad=0.75p ps=6u pd=6u ; gate bias for the mirror cascodes, and ota2's folding cascodes
xr_ref vref VSS VSS rppd w=0.5u l=125u ; 0.12 V cold to 0.22 V hot, where the boost loops hold the folding nodes
xmn_pcas_cas VCASP VCASN pcas_mid VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=11u pd=11u
xmn_pcas pcas_mid IB VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=11u pd=11u ; 2.5 uA for the pmos cascode bias
xmp_pcas VCASP VCASP pcas_foot VDD sg13_lv_pmos w=7.5u l=1u ng=1 as=2.25p ad=2.25p ps=16u pd=16u ; one gate voltage below xr_pcas
xr_pcas VDD pcas_foot VSS rppd w=0.5u l=120u ; 0.11 to 0.23 V across the loads

* input pair
xmp_tail tail VBP VDD VDD sg13_lv_pmos w=120u l=2u ng=24 as=36p ad=36p ps=241u pd=241u ; 60 uA
xmp_inp fold_n INP tail tail sg13_lv_pmos w=40u l=0.4u ng=4 as=12p ad=12p ps=81u pd=81u ; weak inversion for gm, body at source for headroom
xmp_inn fold_p INN tail tail sg13_lv_pmos w=40u l=0.4u ng=4 as=12p ad=12p ps=81u pd=81u

* folding sinks
xmn_sink_p fold_p IB VSS VSS sg13_lv_nmos w=55u l=2u ng=11 as=16.5p ad=16.5p ps=111u pd=111u ; fixed 27.5 uA, trimmed for output common mode over corners
xmn_sink_n fold_n IB VSS VSS sg13_lv_nmos w=55u l=2u ng=11 as=16.5p ad=16.5p ps=111u pd=111u
xmn_cmfb_p fold_p control_gate VSS VSS sg13_lv_nmos w=60u l=2u ng=12 as=18p ad=18p ps=121u pd=121u ; 30 uA set by the cmfb
xmn_cmfb_n fold_n control_gate VSS VSS sg13_lv_nmos w=60u l=2u ng=12 as=18p ad=18p ps=121u pd=121u

* boosted nmos cascodes
xmn_cas_p OUTP gate_p fold_p VSS sg13_lv_nmos w=60u l=0.5u ng=12 as=18p ad=18p ps=121u pd=121u ; wide for a low gate voltage, so the boost input keeps its drain voltage
xmn_cas_n OUTN gate_n fold_n VSS sg13_lv_nmos w=60u l=0.5u ng=12 as=18p ad=18p ps=121u pd=121u

* boost amplifiers
* tie the boost inputs' wells to VDD, because the body effect raises their gate voltage
* and keeps them saturated above the cascode gates
xmb_tail_p boost_tail_p VBP VDD VDD sg13_lv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=13u pd=13u ; 3 uA
xmb_in_p gate_p fold_p boost_tail_p VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=3u pd=3u ; senses the folding node
xmb_ref_p boost_mirror_p vref boost_tail_p VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=3u pd=3u ; reference side
xmb_diode_p boost_mirror_p boost_mirror_p VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=3u pd=3u ; long for gain
xmb_mirror_p gate_p boost_mirror_p VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xmb_tail_n boost_tail_n VBP VDD VDD sg13_lv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=13u pd=13u
xmb_in_n gate_n fold_n boost_tail_n VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xmb_ref_n boost_mirror_n vref boost_tail_n VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xmb_diode_n boost_mirror_n boost_mirror_n VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xmb_mirror_n gate_n boost_mirror_n VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=3u pd=3u

* pmos cascodes and loads
xmp_cas_p OUTP VCASP load_p VDD sg13_lv_pmos w=140u l=1u ng=28 as=42p ad=42p ps=281u pd=281u ; wide, so it stays saturated at the top of the swing
xmp_cas_n OUTN VCASP load_n VDD sg13_lv_pmos w=140u l=1u ng=28 as=42p ad=42p ps=281u pd=281u
xmp_load_p load_p VBL VDD VDD sg13_lv_pmos w=150u l=2u ng=30 as=45p ad=45p ps=301u pd=301u ; 25 uA, long for output resistance, wide for headroom
xmp_load_n load_n VBL VDD VDD sg13_lv_pmos w=150u l=2u ng=30 as=45p ad=45p ps=301u pd=301u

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
