* rolsar comparator decision time at +1 mV and -1 mV

.include ../netlist/comparator_core.spice

.param vdda=3.3 vdd=1.2
.param vin_diff=1m attenuation=0.97
.param t_release=10n t_step=14n t_enable=16n t_fire=57.7n

* SUPPLIES AND BIAS
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
vvcm vcm_source 0 1.5
rvcm vcm_source vcm 500
ibias 0 ibias 10u
ribias ibias 0 10meg
xbias ibias vcm nb_tail nb_keep nb_ramp nb_latch vcasc vdda 0 bias

* TOP PLATES
vbottom_p bottom_p_source 0 pwl(0 0.5 {t_step} 0.5 {t_step+1n} {0.5+vin_diff/2/attenuation})
vbottom_n bottom_n_source 0 pwl(0 0.5 {t_step} 0.5 {t_step+1n} {0.5-vin_diff/2/attenuation})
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
vlat lat_source 0 pwl(0 0 {t_fire} 0 {t_fire+1n} {vdda})
rlat lat_source lat 50

* COMPARATOR AND LOADS
xcore top_p top_n pre_en lat dec_p dec_n nb_tail nb_keep nb_ramp nb_latch vcm vcasc vdd vdda 0 comparator_core
xload_p load_p dec_p vdd 0 sg13g2_inv_1
xload_n load_n dec_n vdd 0 sg13g2_inv_1

.control
op
let level = 0.5 * v(vdda)
set lat_half = $&level
let level = 0.5 * v(vdd)
set dec_half = $&level
set both_fell = 0

* PLUS 1 MV
* Only the output that should fall is timed, so a wrong decision leaves the
* measure empty and voids the run. If the other output falls as well, no
* figure is printed.
alterparam vin_diff=1m
reset
tran 20p 70n
meas tran delay_plus trig v(lat) val=$lat_half rise=1 targ v(dec_p) val=$dec_half fall=1
set delay_plus = $&delay_plus
if vecmin(v(dec_n)) lt $dec_half
  set both_fell = 1
end

* MINUS 1 MV
alterparam vin_diff=-1m
reset
tran 20p 70n
meas tran delay_minus trig v(lat) val=$lat_half rise=1 targ v(dec_n) val=$dec_half fall=1
if vecmin(v(dec_p)) lt $dec_half
  set both_fell = 1
end

let delays = vector(2)
let delays[0] = $delay_plus
let delays[1] = delay_minus
let decision_ns = 1e9 * vecmax(delays)
if $both_fell eq 0
  print decision_ns
else
  echo "dec_p and dec_n both fell"
end
.endc

.end
