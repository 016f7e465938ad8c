.subckt testmux VDD VSS
.ends
