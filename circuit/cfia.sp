.subckt cfia VDD VSS INP INN OUTP OUTN VCM_LO IB_CFIA CHOP CHOPB

xcore VDD VSS INP INN OUTP OUTN FBP FBN CMS XP XN VBT CHOP CHOPB cfia_core
xamp VDD VSS XP XN OUTP OUTN CMS VCM_LO IB_CFIA VBT CHOP CHOPB cfia_amp

* wire loads, estimates
cwop OUTP VSS 30f
cwon OUTN VSS 30f
cwxp XP VSS 20f
cwxn XN VSS 20f
cwcms CMS VSS 10f
cwvbt VBT VSS 20f
cwck CHOP VSS 30f
cwckb CHOPB VSS 30f

.ends cfia
