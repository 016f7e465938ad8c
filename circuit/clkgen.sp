.subckt clkgen VDD VSS CLK RST_N CHOP_D BS BSB PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DP DPB DN DNB CHOP CHOPB

* clock input
xclock_inverter clock_n CLK VDD VSS sg13g2_inv_1 ; drives one nor input

* non-overlap
* each side waits for the other side's delayed pin to fall, so the gap holds under any load
xnor1 on1 clock_n PH2D VDD VSS sg13g2_nor2_2 ; drives an inv_4, the retime clock and four flop gates
xnor2 on2 CLK PH1D VDD VSS sg13g2_nor2_2

* phase drivers
xph1b PH1B on1 VDD VSS sg13g2_inv_4 ; 65 fF of switch gates and wire, and the rc
xph1 PH1 PH1B VDD VSS sg13g2_inv_4 ; 68 fF of switch gates and wire
xph2b PH2B on2 VDD VSS sg13g2_inv_4 ; 73 fF of switch gates and wire, and the rc
xph2 PH2 PH2B VDD VSS sg13g2_inv_4 ; 63 fF of switch gates and wire

* delay rc
* the rc and the gates after it set the gap: 2.21 ns at fast_cold, the corner of least rc
xr1 PH1B slow1 VSS rppd w=0.5u l=55u ; 29 kohm, narrowest rppd for the least area
xc1 slow1 VSS cap_cmim w=8u l=8u ; 97 fF, tau 2.8 ns with the resistor
xr2 PH2B slow2 VSS rppd w=0.5u l=55u
xc2 slow2 VSS cap_cmim w=8u l=8u

* delayed phase drivers
xsense1 late1 slow1 VDD VSS sg13g2_inv_1 ; smallest gate on the slow edge, least crowbar current
xph1db PH1DB late1 VDD VSS sg13g2_inv_4 ; 108 fF of switch gates and wire
xph1d PH1D PH1DB VDD VSS sg13g2_inv_4 ; 84 fF, switches last so the feedback waits for both pins
xsense2 late2 slow2 VDD VSS sg13g2_inv_1
xph2db PH2DB late2 VDD VSS sg13g2_inv_4 ; 66 fF of switch gates and wire
xph2d PH2D PH2DB VDD VSS sg13g2_inv_4 ; 56 fF and the dac gating

* dac gating
xdpb DPB BS PH2D VDD VSS sg13g2_nand2_2 ; 52 fF of dac switch gates and wire, and an inv_2
xdnb DNB BSB PH2D VDD VSS sg13g2_nand2_2
xdp DP DPB VDD VSS sg13g2_inv_2 ; 44 fF of dac switch gates and wire
xdn DN DNB VDD VSS sg13g2_inv_2

* chopper retiming
* clock the flop from its own inverter, not from the PH1B pin: so clocked, every tt run stopped
* with 'timestep too small' at a clock edge
xretime_clock retime_clock on1 VDD VSS sg13g2_inv_1 ; rises as ph1 falls, about 77 ns from each CHOP_D edge

* master latch, open while retime_clock is low
xmmaster_pass_n master on1 CHOP_D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u ; 77 ns to settle, smallest
xmmaster_pass_p master retime_clock CHOP_D VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u
xmmaster_nand_p1 master_bar master VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.192p ad=0.192p ps=1.88u pd=1.88u ; drives the slave node through its pass gate
xmmaster_nand_p2 master_bar RST_N VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.192p ad=0.192p ps=1.88u pd=1.88u ; reset sets master_bar high
xmmaster_nand_n1 master_bar master foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.222p ad=0.222p ps=2.08u pd=2.08u ; two in series
* share the reset foot with the slave keeper: the two pull down together or not at all,
* and both nodes are high in reset
xmfoot foot RST_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.222p ad=0.222p ps=2.08u pd=2.08u
xmmaster_keep_p1 master_keep_p master_bar VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u ; holds only, smallest
xmmaster_keep_p2 master on1 master_keep_p VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u
xmmaster_keep_n2 master retime_clock master_keep_n VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u
xmmaster_keep_n1 master_keep_n master_bar VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u

* slave latch, open while retime_clock is high
* on1 leads retime_clock by one inverter, and for that while both latches pass through one
* device type: CHOP_D is steady 77 ns either side of the edge, so nothing races through
xmslave_pass_n chop_qn retime_clock master_bar VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.222p ad=0.222p ps=2.08u pd=2.08u ; an inv_4 gate and the keeper
xmslave_pass_p chop_qn on1 master_bar VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.336p ad=0.336p ps=2.84u pd=2.84u
xmslave_inverter_n chop_q chop_qn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.222p ad=0.222p ps=2.08u pd=2.08u ; inv_1 sizes into an inv_4 gate
xmslave_inverter_p chop_q chop_qn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.336p ad=0.336p ps=2.84u pd=2.84u
xmslave_keep_p1 slave_keep_p chop_q VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u ; holds only, smallest
xmslave_keep_p2 chop_qn retime_clock slave_keep_p VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u
xmslave_keep_n2 chop_qn on1 slave_keep_n VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u
xmslave_keep_n1 slave_keep_n chop_q foot VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u
xmslave_reset chop_qn RST_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u ; reset sets chop_qn high, CHOP low

* chopper drivers
xchop CHOP chop_qn VDD VSS sg13g2_inv_4 ; 150 fF of chopper gates and wire
xchopb CHOPB chop_q VDD VSS sg13g2_inv_4

.ends
