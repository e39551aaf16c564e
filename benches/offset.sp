* rolsar comparator offset, one mismatch sample

.include ../netlist/comparator_core.spice

.param vdda=3.3 vdd=1.2
.param vin_diff=0
.param t_release=10n t_step=14n t_enable=16n t_fire=57.7n

* SUPPLIES AND BIAS
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
vvcm vcm_source 0 1.5
rvcm vcm_source vcm 500
ibias 0 ibias 10u
ribias ibias 0 10meg
xbias ibias vcm nbias vcasc vdda 0 bias

* INPUT AND TOP PLATES
* The differential input reaches the bottom plates after the top plates are
* released, so the comparator sees it through the top-plate capacitance.
vinput_p input_p_source 0 pwl(0 0.5 {t_step} 0.5 {t_step+1n} {0.5+vin_diff/2})
vinput_n input_n_source 0 pwl(0 0.5 {t_step} 0.5 {t_step+1n} {0.5-vin_diff/2})
rinput_p input_p_source bottom_p 1k
rinput_n input_n_source bottom_n 1k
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
vlat lat_source 0 pwl(0 0 {t_fire} 0 {t_fire+1n} {vdda})
rlat lat_source lat 50

* COMPARATOR AND LOADS
xcore top_p top_n pre_en pre_en_b lat dec_p dec_n nbias vcasc vdd vdda 0 comparator_core
xload_p load_p dec_p vdd 0 sg13g2_inv_1
xload_n load_n dec_n vdd 0 sg13g2_inv_1

.control
save top_p top_n xcore.xlatch.regp xcore.xlatch.regn

* THRESHOLD SEARCH
* Nine halvings of +-8.192 mV leave a 32 uV bracket. The side on which the
* latch regeneration nodes part gives the decision.
set low = -8.192e-3
set high = 8.192e-3
repeat 9
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam vin_diff = $middle
  reset
  tran 0.1n 62n
  let last = length(time) - 1
  let regen = v(xcore.xlatch.regn) - v(xcore.xlatch.regp)
  if regen[last] gt 0
    set high = $middle
  else
    set low = $middle
  end
end

* BRACKET EDGE
* A sample whose threshold lies beyond the bracket would end at its edge and
* read as +-8.2 mV, so such a run prints no figure and fails.
if $low le -8.192e-3
  echo "offset search ended at the lower bracket edge"
  quit 1
end
if $high ge 8.192e-3
  echo "offset search ended at the upper bracket edge"
  quit 1
end

* OFFSET
* The top-plate differential at the firing edge, at the threshold found.
let middle = ($low + $high) / 2
alterparam vin_diff = $&middle
reset
tran 0.1n 62n
let top_diff = v(top_p) - v(top_n)
meas tran threshold find top_diff at=57.7n
let offset_mv = 1e3 * threshold
print offset_mv
.endc

.end
