.subckt comparator_core inp inn pre_en lat dec_p dec_n nb_tail nb_keep nb_ramp nb_latch vpark vcasc vdd vdda vss
xpreamp inp inn pre_en lat done amp_p amp_n nb_tail nb_keep nb_ramp vpark vcasc vdda vss preamp
xlatch amp_p amp_n lat latch_p latch_n done nb_latch vdda vss latch
xshifter latch_p latch_n dec_p dec_n vdd vdda vss down_shifter
.ends comparator_core
