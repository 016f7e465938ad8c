.subckt int2 VDD VSS INP INN SUMP SUMN OUTP OUTN VCM_LO VREFP VREFN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DP DPB DN DNB

* input sampling, left plates released late on ph1d
xmsip_n INP PH1D leftp VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=12u pd=12u ; weak near vcm_mid at slow_cold, sized there
xmsip_p INP PH1DB leftp VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=3p ad=3p ps=24u pd=24u ; carries half the charge near vcm_mid
xmsin_n INN PH1D leftn VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=12u pd=12u
xmsin_p INN PH1DB leftn VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=3p ad=3p ps=24u pd=24u

* right plates to vcm_lo, opened first on ph1
xmrp_n rightp PH1 VCM_LO VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; node stays at 0.3 V
xmrp_p rightp PH1B VCM_LO VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmrn_n rightn PH1 VCM_LO VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrn_p rightn PH1B VCM_LO VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* right plates to the summing nodes on ph2
xmip_n rightp PH2 SUMP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; same as the ph1 switch
xmip_p rightp PH2B SUMP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmin_n rightn PH2 SUMN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmin_p rightn PH2B SUMN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* input plates shorted on ph2d
xmsh_n leftp PH2D leftn VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=12u pd=12u ; shorts plates near vcm_mid
xmsh_p leftp PH2DB leftn VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=3p ad=3p ps=24u pd=24u

* dac plates to vcm_lo on ph1d
xmdcp_n dacp PH1D VCM_LO VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; same as input switches
xmdcp_p dacp PH1DB VCM_LO VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdcn_n dacn PH1D VCM_LO VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdcn_p dacn PH1DB VCM_LO VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* dac references on ph2d, bs high raises the positive side
xmdpp_n dacp DP VREFP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; pmos carries most at 0.48 V
xmdpp_p dacp DPB VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdpn_n dacp DN VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; nmos carries most at 0.12 V
xmdpn_p dacp DNB VREFN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdnn_n dacn DP VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdnn_p dacn DPB VREFN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdnp_n dacn DN VREFP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdnp_p dacn DNB VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* sampling and dac capacitors, a2 = 0.5 and b2 = 0.25
xcsp rightp leftp cap_cmim w=12.8u l=12.8u ; 0.25 pF, noise shaped by int1
xcsn rightn leftn cap_cmim w=12.8u l=12.8u
xcdp rightp dacp cap_cmim w=9u l=9u ; 0.125 pF
xcdn rightn dacn cap_cmim w=9u l=9u

* integrating capacitors
xcip SUMP OUTP cap_cmim w=18.2u l=18.2u ; 0.5 pF
xcin SUMN OUTN cap_cmim w=18.2u l=18.2u

.ends int2
