.subckt comparator_core inp inn pre_en pre_en_b lat dec_p dec_n nbias vcasc vdd vdda vss
xpreamp inp inn pre_en pre_en_b done amp_p amp_n nbias vcasc vdda vss preamp
xlatch amp_p amp_n lat latch_p latch_n done nbias vdda vss latch
xshifter latch_p latch_n dec_p dec_n vdd vdda vss down_shifter
.ends comparator_core
