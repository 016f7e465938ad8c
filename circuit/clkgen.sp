.subckt clkgen VDD VSS CLK RST_N BS BSB PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DP DPB DN DNB CHOP CHOPB

* clock input
xin1 clk_n CLK VDD VSS sg13g2_inv_1
xin2 clk_p clk_n VDD VSS sg13g2_inv_1

* non-overlap
* each side waits for the other side's delayed output pin to fall, so the gap holds under any load
xnor1 set1 clk_n PH2D VDD VSS sg13g2_nor2_1
xnor2 set2 clk_p PH1D VDD VSS sg13g2_nor2_1
xgap1_1 gap1_1 set1 VDD VSS sg13g2_dlygate4sd3_1
xgap1_2 gap1_2 gap1_1 VDD VSS sg13g2_dlygate4sd3_1
xgap1_3 gap1_3 gap1_2 VDD VSS sg13g2_dlygate4sd3_1
xgap1_4 gap1_4 gap1_3 VDD VSS sg13g2_dlygate4sd3_1
xgap1_5 gap1_5 gap1_4 VDD VSS sg13g2_dlygate4sd3_1
xgap1_6 early1 gap1_5 VDD VSS sg13g2_dlygate4sd3_1
xgap2_1 gap2_1 set2 VDD VSS sg13g2_dlygate4sd3_1
xgap2_2 gap2_2 gap2_1 VDD VSS sg13g2_dlygate4sd3_1
xgap2_3 gap2_3 gap2_2 VDD VSS sg13g2_dlygate4sd3_1
xgap2_4 gap2_4 gap2_3 VDD VSS sg13g2_dlygate4sd3_1
xgap2_5 gap2_5 gap2_4 VDD VSS sg13g2_dlygate4sd3_1
xgap2_6 early2 gap2_5 VDD VSS sg13g2_dlygate4sd3_1

* ph1 and ph2 drivers
xeb1 early1_n early1 VDD VSS sg13g2_inv_1
xeb2 early2_n early2 VDD VSS sg13g2_inv_1
xph1 PH1 early1_n VDD VSS sg13g2_inv_4
xph1b PH1B early1 VDD VSS sg13g2_inv_4
xph2 PH2 early2_n VDD VSS sg13g2_inv_4
xph2b PH2B early2 VDD VSS sg13g2_inv_4

* delayed phases for bottom-plate sampling
xlate1_1 hold1 early1 VDD VSS sg13g2_dlygate4sd3_1
xlate1_2 late1 hold1 VDD VSS sg13g2_dlygate4sd3_1
xlate2_1 hold2 early2 VDD VSS sg13g2_dlygate4sd3_1
xlate2_2 late2 hold2 VDD VSS sg13g2_dlygate4sd3_1
xlb1 late1_n late1 VDD VSS sg13g2_inv_1
xlb2 late2_n late2 VDD VSS sg13g2_inv_1
xph1d PH1D late1_n VDD VSS sg13g2_inv_4
xph1db PH1DB late1 VDD VSS sg13g2_inv_4
xph2d PH2D late2_n VDD VSS sg13g2_inv_4
xph2db PH2DB late2 VDD VSS sg13g2_inv_4

* dac gating
xdpb DPB BS PH2D VDD VSS sg13g2_nand2_2
xdnb DNB BSB PH2D VDD VSS sg13g2_nand2_2
xdp DP DPB VDD VSS sg13g2_inv_2
xdn DN DNB VDD VSS sg13g2_inv_2

* chopper divider by 32
* stage 0 clocks on early1_n, which rises as ph1 falls
xrst reset_n RST_N VDD VSS sg13g2_buf_1
xdiv0 div0 div0_n early1_n div0_n reset_n VDD VSS sg13g2_dfrbp_1
xdiv1 div1 div1_n div0_n div1_n reset_n VDD VSS sg13g2_dfrbp_1
xdiv2 div2 div2_n div1_n div2_n reset_n VDD VSS sg13g2_dfrbp_1
xdiv3 div3 div3_n div2_n div3_n reset_n VDD VSS sg13g2_dfrbp_1
xdiv4 div4 div4_n div3_n div4_n reset_n VDD VSS sg13g2_dfrbp_1

* chopper retime
* retime the ripple output on the next ph1 fall so CHOP moves one flop delay after ph1
xchop chop_q chop_qn early1_n div4 reset_n VDD VSS sg13g2_dfrbp_1
xchopd CHOP chop_qn VDD VSS sg13g2_inv_4
xchopbd CHOPB chop_q VDD VSS sg13g2_inv_4

.ends
