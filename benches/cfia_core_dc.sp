cfia_core_dc
* core alone, choppers held with ck high, outputs driven 180 mV apart through 100 ohm

vsupply vdd 0 {vdd}
vground vss 0 0
vck ck 0 {vdd}
vckb ckb 0 0
vbias vbt 0 {vdd - 0.55}

* bridge at its common mode
vbridge bridge 0 {vexc / 2}
rbridge_p bridge inp 2.5k
rbridge_n bridge inn 2.5k

* folding nodes held near their operating point
vfold_p xp 0 0.3
vfold_n xn 0 0.3

voutp outp_source 0 0.69
voutn outn_source 0 0.51
routp outp_source outp 100
routn outn_source outn 100

xcore vdd vss inp inn outp outn fbp fbn cms xp xn vbt ck ckb cfia_core

.control
set num_threads=1
op
let ratio = (v(outp) - v(outn)) / (v(fbp) - v(fbn))
let cms_mv = (v(cms) - (v(outp) + v(outn)) / 2) * 1e3
print ratio cms_mv
.endc
.end
