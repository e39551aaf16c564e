* rolsar preamplifier collector-emitter and reverse base-emitter voltages

.include ../netlist/comparator_core.spice

.param vdda=3.3 vdd=1.2
.param case=1
* Bottom plates while tracking and after the trial code, for the cases below.
.param bottom_p_track={case==1 ? 0 : case==2 ? 1 : case==3 ? 0.5 : 1}
.param bottom_p_convert={case==4 ? 0 : 0.5}
.param bottom_n_track={case==1 ? 1 : case==2 ? 0 : case==3 ? 0.5 : 0}
.param bottom_n_convert={case==4 ? 1 : 0.5}
.param t_track={case==4 ? 97.65n : 181n}
.param t_release=10n t_step=14n t_enable=16n t_fire=57.7n period=83.3n

* The trapezoidal rule stalls on the saturated npn13G2 units when the top
* plates return to vcm, so gear integration is used here.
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
* The bottom plates track the input, take the trial code at t_step and go
* back to the input at t_track.
vbottom_p bottom_p_source 0 pwl(0 {bottom_p_track} {t_step} {bottom_p_track} {t_step+1n} {bottom_p_convert}
+ {t_track} {bottom_p_convert} {t_track+1n} {bottom_p_track})
vbottom_n bottom_n_source 0 pwl(0 {bottom_n_track} {t_step} {bottom_n_track} {t_step+1n} {bottom_n_convert}
+ {t_track} {bottom_n_convert} {t_track+1n} {bottom_n_track})
rbottom_p bottom_p_source bottom_p 50
rbottom_n bottom_n_source bottom_n 50
xarray_p top_p bottom_p cap_cmim w=2u l=2u m=1025
xarray_n top_n bottom_n cap_cmim w=2u l=2u m=1025
xreset_p top_p smp_top vcm 0 sg13_hv_nmos w=10u l=0.45u ng=2
xreset_n top_n smp_top vcm 0 sg13_hv_nmos w=10u l=0.45u ng=2

* CONTROLS
vsmp smp_top_source 0 pwl(0 {vdda} {t_release} {vdda} {t_release+1n} 0 {t_track} 0 {t_track+1n} {vdda})
rsmp smp_top_source smp_top 50
ven pre_en_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdda} {t_track} {vdda} {t_track+1n} 0)
ren pre_en_source pre_en 50
vlat lat_source 0 pwl(0 0 {t_fire} 0 {t_fire+1n} {vdda} {t_fire+period/2} {vdda} {t_fire+period/2+1n} 0
+ {t_fire+period} 0 {t_fire+period+1n} {vdda} {t_fire+1.5*period} {vdda} {t_fire+1.5*period+1n} 0)
rlat lat_source lat 50

* COMPARATOR AND LOADS
xcore top_p top_n pre_en lat dec_p dec_n nb_tail nb_keep nb_ramp nb_latch vcm vcasc vdd vdda 0 comparator_core
xload_p load_p dec_p vdd 0 sg13g2_inv_1
xload_n load_n dec_n vdd 0 sg13g2_inv_1

.control
save top_p top_n xcore.xpreamp.colp xcore.xpreamp.coln xcore.xpreamp.emit
set vce_worst = 0
set vbe_worst = 0

* CASES
* 1 residue +0.49 V, 2 residue -0.49 V, 3 balance, 4 forced code 0 at full
* scale. Each starts from the operating point with pre_en low, the state after
* a long idle.
foreach case 1 2 3 4
  alterparam case = $case
  reset
  tran 50p 230n
  let vce = vecmax(v(xcore.xpreamp.colp) - v(xcore.xpreamp.emit))
  let vce_n = vecmax(v(xcore.xpreamp.coln) - v(xcore.xpreamp.emit))
  let vbe = vecmax(v(xcore.xpreamp.emit) - v(top_p))
  let vbe_n = vecmax(v(xcore.xpreamp.emit) - v(top_n))
  if vce_n gt vce
    let vce = vce_n
  end
  if vbe_n gt vbe
    let vbe = vbe_n
  end
  echo "case $case: vce $&vce V, reverse vbe $&vbe V"
  if vce gt $vce_worst
    set vce_worst = $&vce
  end
  if vbe gt $vbe_worst
    set vbe_worst = $&vbe
  end
end

let vce_max_v = $vce_worst
let vbe_reverse_max_v = $vbe_worst
print vce_max_v
print vbe_reverse_max_v
.endc

.end
