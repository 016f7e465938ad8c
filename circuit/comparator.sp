.subckt comparator VDD VSS INP INN PH1 BS BSB

* clocked tail
xmt tail PH1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.9u pd=6.9u ; fast start at slow_cold

* input pair
xmip dip INP tail VSS sg13_lv_nmos w=8u l=0.26u ng=4 as=1.44p ad=1.44p ps=12.6u pd=12.6u ; few mV offset, shaped by both integrators
xmin din INN tail VSS sg13_lv_nmos w=8u l=0.26u ng=4 as=1.44p ad=1.44p ps=12.6u pd=12.6u

* cross-coupled latch
* fallp falls when INP wins
xmnp fallp falln dip VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; regeneration gm
xmnn falln fallp din VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpp fallp falln VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; full-swing outputs
xmpn falln fallp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* reset while ph1 is low
xmrp fallp PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; resets within ph2
xmrn falln PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrdp dip PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; clears pair drains, no memory
xmrdn din PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* sr latch, holds bs through ph2
* both latch nodes sit high in reset, so the nand pair keeps its state
xmsa1 BS fallp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; drives dac gating and the output buffer
xmsa2 BS BSB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsa3 BS fallp sa VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsa4 sa BSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsb1 BSB falln VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsb2 BSB BS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsb3 BSB falln sb VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsb4 sb BS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

.ends comparator
