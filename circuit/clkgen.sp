.subckt clkgen VDD VSS CLK RST_N CHOP_D BS BSB PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DP DPB DN DNB CHOP CHOPB

* clock input
xclock_inverter clock_n CLK VDD VSS sg13g2_inv_1 ; drives one nor input

* non-overlap
* each side waits for the other side's delayed pin to fall, so the gap holds under any load
xnor1 on1 clock_n PH2D VDD VSS sg13g2_nor2_2 ; drives an inv_4 and the retime clock
xnor2 on2 CLK PH1D VDD VSS sg13g2_nor2_2

* phase drivers
xph1b PH1B on1 VDD VSS sg13g2_inv_4 ; 65 fF of switch gates and wire, and the rc
xph1 PH1 PH1B VDD VSS sg13g2_inv_4 ; 68 fF of switch gates and wire
xph2b PH2B on2 VDD VSS sg13g2_inv_4 ; 73 fF of switch gates and wire, and the rc
xph2 PH2 PH2B VDD VSS sg13g2_inv_4 ; 63 fF of switch gates and wire

* delay rc
* the rc and the gates after it set the gap: 2.22 ns at fast_cold, the corner of least rc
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
xretime chop_q chop_qn retime_clock CHOP_D RST_N VDD VSS sg13g2_dfrbp_1
xchop CHOP chop_qn VDD VSS sg13g2_inv_4 ; 150 fF of chopper gates and wire
xchopb CHOPB chop_q VDD VSS sg13g2_inv_4

.ends
