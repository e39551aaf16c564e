* rolsar preamplifier collector-emitter voltage with the clock stopped mid-conversion

.include ../netlist/comparator_core.spice

.param vdda=3.3 vdd=1.2
.param phase=0
.param t_release=10n t_step=14n t_enable=16n t_fire=57.7n

* With the clock stopped low the latch stays in reset, done stays low and the
* tail keeps drawing base current from the floating top plates. Stopped high,
* the latch has decided and done turns the tail off.
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
vvcm vcm_source 0 1.5
rvcm vcm_source vcm 500
ibias 0 ibias 10u
ribias ibias 0 10meg
xbias ibias vcm nbias vcasc vdda 0 bias

* TOP PLATES
* A 2 mV residue (about one LSB) after top_switch opens. With an exactly
* balanced input the simulated latch stays metastable, which no real latch
* does, and the stopped-high case would keep the tail on.
vbottom_p bottom_p_source 0 0.5
vbottom_n bottom_n_source 0 pwl(0 0.5 {t_step} 0.5 {t_step+1n} 0.502)
rbottom_p bottom_p_source bottom_p 50
rbottom_n bottom_n_source bottom_n 50
xarray_p top_p bottom_p cap_cmim w=2u l=2u m=1025
xarray_n top_n bottom_n cap_cmim w=2u l=2u m=1025
xreset_p top_p smp_top vcm 0 sg13_hv_nmos w=10u l=0.45u ng=2
xreset_n top_n smp_top vcm 0 sg13_hv_nmos w=10u l=0.45u ng=2

* CONTROLS
vsmp smp_top_source 0 pwl(0 {vdda} {t_release} {vdda} {t_release+1n} 0)
rsmp smp_top_source smp_top 50
ven pre_en_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdda})
ren pre_en_source pre_en 50
venb pre_en_b_source 0 pwl(0 {vdda} {t_enable} {vdda} {t_enable+1n} 0)
renb pre_en_b_source pre_en_b 50
vlat lat_source 0 pwl(0 0 {t_fire} 0 {t_fire+1n} {phase*vdda})
rlat lat_source lat 50

* COMPARATOR AND LOADS
xcore top_p top_n pre_en pre_en_b lat dec_p dec_n nbias vcasc vdd vdda 0 comparator_core
xload_p load_p dec_p vdd 0 sg13g2_inv_1
xload_n load_n dec_n vdd 0 sg13g2_inv_1

.control
save top_p top_n xcore.xpreamp.colp xcore.xpreamp.coln xcore.xpreamp.emit
set vce_worst = 0

* PHASES
* 0 clock stopped low after a falling edge, 1 stopped high after a rising edge,
* each held for 3 ms.
foreach phase 0 1
  alterparam phase = $phase
  reset
  tran 1u 3m 0 2u
  let vce = vecmax(v(xcore.xpreamp.colp) - v(xcore.xpreamp.emit))
  let vce_n = vecmax(v(xcore.xpreamp.coln) - v(xcore.xpreamp.emit))
  if vce_n gt vce
    let vce = vce_n
  end
  echo "clock stopped in phase $phase: vce $&vce V"
  if vce gt $vce_worst
    set vce_worst = $&vce
  end
end

let vce_stop_max_v = $vce_worst
print vce_stop_max_v
.endc

.end
