.subckt cfia VDD VSS INP INN OUTP OUTN VCM_LO IB_CFIA CHOP CHOPB

xcore VDD VSS INP INN OUTP OUTN FBP FBN CMS XP XN VBT CHOP CHOPB cfia_core
xamp VDD VSS XP XN OUTP OUTN CMS VCM_LO IB_CFIA VBT CHOP CHOPB cfia_amp

.ends cfia
