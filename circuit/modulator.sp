.subckt modulator VDD VSS INP INN VCM_LO VCM_MID VREFP VREFN IB_OTA
+ PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DP DPB DN DNB BS BSB

* first integrator
* the positive input's charge lands on the summing node of outp, which is the ota's inverting input
xint1 VDD VSS INP INN SUM1P SUM1N Y1P Y1N VCM_LO VREFP VREFN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DP DPB DN DNB int1
xota1 VDD VSS SUM1N SUM1P Y1P Y1N VCM_MID IB_OTA OTA_VBP OTA_VBL OTA_VCASP OTA_VCASN PH1 PH1B PH2 PH2B ota1

* second integrator
xint2 VDD VSS Y1P Y1N SUM2P SUM2N Y2P Y2N VCM_LO VREFP VREFN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DP DPB DN DNB int2
* ota2 takes its bias from ota1
xota2 VDD VSS SUM2N SUM2P Y2P Y2N VCM_MID IB_OTA OTA_VBP OTA_VBL OTA_VCASP OTA_VCASN PH1 PH1B PH2 PH2B ota2

* quantizer
xcomparator VDD VSS Y2P Y2N PH1 BS BSB comparator

* wire loads, estimates
cw_sum1p SUM1P VSS 20f
cw_sum1n SUM1N VSS 20f
cw_y1p Y1P VSS 30f
cw_y1n Y1N VSS 30f
cw_sum2p SUM2P VSS 20f
cw_sum2n SUM2N VSS 20f
cw_y2p Y2P VSS 30f
cw_y2n Y2N VSS 30f
cw_bs BS VSS 10f
cw_ota_vbp OTA_VBP VSS 20f
cw_ota_vbl OTA_VBL VSS 20f
cw_ota_vcasp OTA_VCASP VSS 20f
cw_ota_vcasn OTA_VCASN VSS 20f
cw_bsb BSB VSS 10f

.ends modulator
