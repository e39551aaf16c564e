* CONVERSION TIMING
* The clock period is 83.33 ns and duty is its high time over the period.
* r1 releases the top plates, f1 applies the MSB trial and enables the
* preamplifier, and the latch fires at r2 to r11.
.param period=83.333n t_rise1=10n duty=0.5
.param t_fall1={t_rise1+duty*period}
.param lsb=1.953125m last_trial={0.5*lsb}

* The trapezoidal rule, and gear at the default reltol, stop with a time step
* too small at the npn13G2 units in a few mismatch samples, mostly as the
* latch fires and the preamplifier tail turns off.
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
vvcm vcm_source 0 1.5
rvcm vcm_source vcm 500
ibias 0 ibias 10u
ribias ibias 0 10meg
xbias ibias vcm nb_tail nb_keep nb_ramp nb_latch vcasc vdda 0 bias

* TOP PLATES
* The bottom plates take the trial residues of a conversion of the centre of
* code 12, one a falling edge. A trial code D leaves (D - 12.5) LSB across
* the bottom plates, and last_trial replaces the last of them.
vbottom_p bottom_p_source 0 dc 0.5 pwl(0 0.5
+ {t_fall1} 0.5 {t_fall1+1n} {0.5+499.5*lsb/2}
+ {t_fall1+period} {0.5+499.5*lsb/2} {t_fall1+period+1n} {0.5+243.5*lsb/2}
+ {t_fall1+2*period} {0.5+243.5*lsb/2} {t_fall1+2*period+1n} {0.5+115.5*lsb/2}
+ {t_fall1+3*period} {0.5+115.5*lsb/2} {t_fall1+3*period+1n} {0.5+51.5*lsb/2}
+ {t_fall1+4*period} {0.5+51.5*lsb/2} {t_fall1+4*period+1n} {0.5+19.5*lsb/2}
+ {t_fall1+5*period} {0.5+19.5*lsb/2} {t_fall1+5*period+1n} {0.5+3.5*lsb/2}
+ {t_fall1+6*period} {0.5+3.5*lsb/2} {t_fall1+6*period+1n} {0.5-4.5*lsb/2}
+ {t_fall1+7*period} {0.5-4.5*lsb/2} {t_fall1+7*period+1n} {0.5-0.5*lsb/2}
+ {t_fall1+8*period} {0.5-0.5*lsb/2} {t_fall1+8*period+1n} {0.5+1.5*lsb/2}
+ {t_fall1+9*period} {0.5+1.5*lsb/2} {t_fall1+9*period+1n} {0.5+last_trial/2})
vbottom_n bottom_n_source 0 dc 0.5 pwl(0 0.5
+ {t_fall1} 0.5 {t_fall1+1n} {0.5-499.5*lsb/2}
+ {t_fall1+period} {0.5-499.5*lsb/2} {t_fall1+period+1n} {0.5-243.5*lsb/2}
+ {t_fall1+2*period} {0.5-243.5*lsb/2} {t_fall1+2*period+1n} {0.5-115.5*lsb/2}
+ {t_fall1+3*period} {0.5-115.5*lsb/2} {t_fall1+3*period+1n} {0.5-51.5*lsb/2}
+ {t_fall1+4*period} {0.5-51.5*lsb/2} {t_fall1+4*period+1n} {0.5-19.5*lsb/2}
+ {t_fall1+5*period} {0.5-19.5*lsb/2} {t_fall1+5*period+1n} {0.5-3.5*lsb/2}
+ {t_fall1+6*period} {0.5-3.5*lsb/2} {t_fall1+6*period+1n} {0.5+4.5*lsb/2}
+ {t_fall1+7*period} {0.5+4.5*lsb/2} {t_fall1+7*period+1n} {0.5+0.5*lsb/2}
+ {t_fall1+8*period} {0.5+0.5*lsb/2} {t_fall1+8*period+1n} {0.5-1.5*lsb/2}
+ {t_fall1+9*period} {0.5-1.5*lsb/2} {t_fall1+9*period+1n} {0.5-last_trial/2})
rbottom_p bottom_p_source bottom_p 50
rbottom_n bottom_n_source bottom_n 50
xarray_p top_p bottom_p cap_cmim w=2u l=2u m=1025
xarray_n top_n bottom_n cap_cmim w=2u l=2u m=1025
xreset_p top_p smp_top vcm 0 sg13_hv_nmos w=10u l=0.45u ng=2
xreset_n top_n smp_top vcm 0 sg13_hv_nmos w=10u l=0.45u ng=2

* CONTROLS
* The DC values hold the preamplifier settled with the latch in reset, for
* op, ac and noise. The transient runs the conversion.
vsmp smp_top_source 0 dc 0 pwl(0 {vdda} {t_rise1} {vdda} {t_rise1+1n} 0)
rsmp smp_top_source smp_top 50
ven pre_en_source 0 dc {vdda} pwl(0 0 {t_fall1} 0 {t_fall1+1n} {vdda})
ren pre_en_source pre_en 50
vlat lat_source 0 dc 0 pulse(0 {vdda} {t_rise1+period} 1n 1n {duty*period-1n} {period})
rlat lat_source lat 50

* COMPARATOR AND LOADS
* The P top plate falls when the input lies above the trial threshold, so it
* goes to the inverting input, as in the converter.
xcore top_n top_p pre_en lat dec_p dec_n nb_tail nb_keep nb_ramp nb_latch vcm vcasc vdd vdda 0 comparator_core
xload_p load_p dec_p vdd 0 sg13g2_inv_1
xload_n load_n dec_n vdd 0 sg13g2_inv_1
