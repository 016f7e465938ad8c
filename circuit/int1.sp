.subckt int1 VDD VSS INP INN SUMP SUMN OUTP OUTN VCM_LO VREFP VREFN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DP DPB DN DNB

* input sampling, left plates released late on ph1d
xmsip_n INP PH1D leftp VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 1 kohm at slow_cold, settles 0.5 pF in ph1
xmsip_p INP PH1DB leftp VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; balances injection
xmsin_n INN PH1D leftn VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsin_p INN PH1DB leftn VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* right plates to vcm_lo, opened first on ph1
xmrp_n rightp PH1 VCM_LO VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; node stays at 0.3 V
xmrp_p rightp PH1B VCM_LO VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmrn_n rightn PH1 VCM_LO VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrn_p rightn PH1B VCM_LO VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* right plates to the summing nodes on ph2
xmip_n rightp PH2 SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; twice the ph1 switch, its resistance with 1 pF slowed ota1 settling
xmip_p rightp PH2B SUMP VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmin_n rightn PH2 SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmin_p rightn PH2B SUMN VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u

* input plates shorted on ph2d
* shorting the plates moves no common-mode charge, so the cfia sees no dac memory
xmsh_n leftp PH2D leftn VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; two caps in series, halves the load
xmsh_p leftp PH2DB leftn VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* dac plates to vcm_lo on ph1d
xmdcp_n dacp PH1D VCM_LO VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; same as input switches
xmdcp_p dacp PH1DB VCM_LO VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdcn_n dacn PH1D VCM_LO VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdcn_p dacn PH1DB VCM_LO VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* dac references on ph2d, bs high raises the positive side
xmdpp_n dacp DP VREFP VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=13u pd=13u ; three times the input switches, weak at 0.48 V at slow_cold
xmdpp_p dacp DPB VREFP VDD sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=25.6u pd=25.6u
xmdpn_n dacp DN VREFN VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=13u pd=13u ; nmos carries most at 0.12 V
xmdpn_p dacp DNB VREFN VDD sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=25.6u pd=25.6u
xmdnn_n dacn DP VREFN VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=13u pd=13u
xmdnn_p dacn DPB VREFN VDD sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=25.6u pd=25.6u
xmdnp_n dacn DN VREFP VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=13u pd=13u
xmdnp_p dacn DNB VREFP VDD sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=25.6u pd=25.6u

* sampling and dac capacitors, a1 = b1 = 0.25
xcsp rightp leftp cap_cmim w=18.2u l=18.2u ; 0.5 pF, kT/C far below the cfia noise
xcsn rightn leftn cap_cmim w=18.2u l=18.2u
xcdp rightp dacp cap_cmim w=18.2u l=18.2u ; 0.5 pF, equal to the input cap
xcdn rightn dacn cap_cmim w=18.2u l=18.2u

* integrating capacitors
xcip SUMP OUTP cap_cmim w=36.4u l=36.4u ; 2 pF
xcin SUMN OUTN cap_cmim w=36.4u l=36.4u

.ends int1
