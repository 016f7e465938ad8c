.subckt taimag VDD VSS INP INN VREFP VREFN CLK RST_N BS CHOP_D SER_D SHORT_D STEP_D

* front end
xmux VDD VSS INP INN CFIA_INP CFIA_INN VREFP VREFN VCM_LO SER SERB SHORT SHORTB STEP STEPB testmux
xcfia VDD VSS CFIA_INP CFIA_INN CFIA_OUTP CFIA_OUTN VCM_LO IB_CFIA CHOP CHOPB cfia

* modulator
xmodulator VDD VSS CFIA_OUTP CFIA_OUTN VCM_LO VCM_MID VREFP VREFN IB_OTA
+ PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DP DPB DN DNB BIT BITB modulator

* bias and clocks
xbias VDD VSS IB_CFIA IB_OTA VCM_MID bias
xclock VDD VSS CLK RST_N CHOP_D BIT BITB PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DP DPB DN DNB CHOP CHOPB clkgen

* test switch drivers
xser_inverter SERB SER_D VDD VSS sg13g2_inv_2 ; 16 um of series pmos gates, wire and an inv_2
xser_driver SER SERB VDD VSS sg13g2_inv_2 ; 40 um of series nmos gates and wire
xshort_inverter SHORTB SHORT_D VDD VSS sg13g2_inv_1 ; two 2 um switch gates and wire, smallest
xshort_driver SHORT SHORTB VDD VSS sg13g2_inv_1
xstep_inverter STEPB STEP_D VDD VSS sg13g2_inv_1
xstep_driver STEP STEPB VDD VSS sg13g2_inv_1

* bitstream output
xbs_driver BS BITB VDD VSS sg13g2_inv_4 ; 1 pF pin, from BITB so that BS follows BIT

* wire loads, estimates
cw_cfia_inp CFIA_INP VSS 20f
cw_cfia_inn CFIA_INN VSS 20f
cw_cfia_outp CFIA_OUTP VSS 30f
cw_cfia_outn CFIA_OUTN VSS 30f
cw_vcm_lo VCM_LO VSS 50f
cw_vcm_mid VCM_MID VSS 50f
cw_ib_cfia IB_CFIA VSS 20f
cw_ib_ota IB_OTA VSS 30f
cw_chop_d CHOP_D VSS 20f
cw_chop CHOP VSS 40f
cw_chopb CHOPB VSS 40f
cw_ph1 PH1 VSS 40f
cw_ph1b PH1B VSS 40f
cw_ph1d PH1D VSS 40f
cw_ph1db PH1DB VSS 40f
cw_ph2 PH2 VSS 40f
cw_ph2b PH2B VSS 40f
cw_ph2d PH2D VSS 40f
cw_ph2db PH2DB VSS 40f
cw_dp DP VSS 20f
cw_dpb DPB VSS 20f
cw_dn DN VSS 20f
cw_dnb DNB VSS 20f
cw_bit BIT VSS 20f
cw_bitb BITB VSS 20f
cw_ser SER VSS 20f
cw_serb SERB VSS 20f
cw_short SHORT VSS 20f
cw_shortb SHORTB VSS 20f
cw_step STEP VSS 20f
cw_stepb STEPB VSS 20f
.ends taimag
