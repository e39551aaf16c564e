.subckt rolsar_analog vinp vinn vref vcm ibias clk smp_top_n smp_in_n pre_en lat
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dec_p dec_n clk_lost vdd vdda vss

* LEVEL SHIFTERS
* smp_top and smp_in arrive inverted and are taken from out_b, so that the
* leakers hold both switches closed while vdd is absent.
xup_top smp_top_n smp_top_b smp_top vdd vdda vss up_shifter
xup_in smp_in_n smp_in_b smp_in vdd vdda vss up_shifter
xup_pre pre_en pre_en_a pre_en_b vdd vdda vss up_shifter
xup_lat lat lat_a lat_b vdd vdda vss up_shifter

* SUPPLY DETECTOR
* A fifth up_shifter with its input on vdd, whose leaker holds vdd_up low while
* vdd is absent. vdd_ok also waits for vdd to pass vref, since below that the
* drivers' PMOS, gated from vdd, leak from the 1.0 V rail into the inputs.
xup_ok vdd vdd_up vdd_up_b vdd vdda vss up_shifter
xvdd_watch vdd vref vdd_up vdd_ok vdda vss vdd_watch

* REFERENCE SWITCHES
* One rail a side: a shared rail would join vinp to vinn through the drivers'
* PMOS while vdd is absent.
xref_p vref vref_p vdd_ok vss vref_switch
xref_n vref vref_n vdd_ok vss vref_switch

* CLOCK WATCH
xwatch clk nb_keep clk_lost vdd vss clk_watch

* DAC
* Each cdac enables its drivers from smp_in_n and from input_tg's own gates,
* so they turn on only after the input switches have opened. They turn off
* from smp_in_n, about one level-shifter delay before the switches close.
xdac_p top_p vinp vcm dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 smp_in_n smp_top smp_in smp_in_b vref_p vdd vdda vss cdac
xdac_n top_n vinn vcm dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 smp_in_n smp_top smp_in smp_in_b vref_n vdd vdda vss cdac

* COMPARATOR
* The P top plate falls when the input lies above the trial threshold, so it
* goes to the inverting input: dec_p falls for a decision of 1.
xcomp top_n top_p pre_en_a lat_a dec_p dec_n nb_tail nb_keep nb_ramp nb_latch vcm vcasc vdd vdda vss comparator_core
xbias ibias vcm nb_tail nb_keep nb_ramp nb_latch vcasc vdda vss bias

* WIRE LOADS
cw_top_p top_p vss 40f
cw_top_n top_n vss 40f
cw_vref_p vref_p vss 30f
cw_vref_n vref_n vss 30f

.ends rolsar_analog
