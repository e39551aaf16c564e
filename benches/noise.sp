* rolsar comparator input-referred noise, an estimate from .noise

.include ../netlist/comparator_core.spice

.param vdda=3.3 vdd=1.2
.param vin_diff=2m attenuation=0.97
.param t_release=10n t_step=14n t_enable=16n t_fire=57.7n

* SUPPLIES AND BIAS
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
vvcm vcm_source 0 1.5
rvcm vcm_source vcm 500
ibias 0 ibias 10u
ribias ibias 0 10meg
xbias ibias vcm nbias vcasc vdda 0 bias

* TOP PLATES
* Sources below carry a DC value and a PWL. ngspice takes the DC value for
* op, ac and noise, which see the preamplifier settled with the latch in
* reset, and the PWL for the transient, which runs as in the converter.
* The noiseless 1 Mohm resistors hold the top plates while the reset
* switches are off and carry the AC input for A_0; against 6 pF of array
* they leave the plates floating within a decision.
vbottom_p bottom_p_source 0 dc 0.5 pwl(0 0.5 {t_step} 0.5 {t_step+1n} {0.5+vin_diff/2/attenuation})
vbottom_n bottom_n_source 0 dc 0.5 pwl(0 0.5 {t_step} 0.5 {t_step+1n} {0.5-vin_diff/2/attenuation})
rbottom_p bottom_p_source bottom_p 50
rbottom_n bottom_n_source bottom_n 50
xarray_p top_p bottom_p cap_cmim w=2u l=2u m=1025
xarray_n top_n bottom_n cap_cmim w=2u l=2u m=1025
xreset_p top_p smp_top vcm 0 sg13_hv_nmos w=10u l=0.45u ng=2
xreset_n top_n smp_top vcm 0 sg13_hv_nmos w=10u l=0.45u ng=2
vin_p vcm hold_p dc 0 ac 0.5
vin_n vcm hold_n dc 0 ac 0.5 180
rhold_p hold_p top_p 1meg noisy=0
rhold_n hold_n top_n 1meg noisy=0

* CONTROLS
vsmp smp_top_source 0 dc 0 pwl(0 {vdda} {t_release} {vdda} {t_release+1n} 0)
rsmp smp_top_source smp_top 50
ven pre_en_source 0 dc {vdda} pwl(0 0 {t_enable} 0 {t_enable+1n} {vdda})
ren pre_en_source pre_en 50
venb pre_en_b_source 0 dc 0 pwl(0 {vdda} {t_enable} {vdda} {t_enable+1n} 0)
renb pre_en_b_source pre_en_b 50
vlat lat_source 0 dc 0 pwl(0 0 {t_fire} 0 {t_fire+1n} {vdda})
rlat lat_source lat 50

* COMPARATOR AND LOADS
xcore top_p top_n pre_en pre_en_b lat dec_p dec_n nbias vcasc vdd vdda 0 comparator_core
xload_p load_p dec_p vdd 0 sg13g2_inv_1
xload_n load_n dec_n vdd 0 sg13g2_inv_1

* HELD LATCH
* A second latch cell with lat high is held in its integration phase by
* noiseless loads on the input-pair drains, which stand in for the node
* capacitance they discharge. Without them it balances at its metastable
* point, where the input pair is in triode and the noise reads far too high.
vlatch_cm latch_in_n 0 2.9
vlatch_in latch_in_p latch_in_n dc 0 ac 1
vlatch_bias latch_nbias 0 0.8
xlatch_held latch_in_p latch_in_n vdda held_out_p held_out_n held_done latch_nbias vdda 0 latch
rload_xp vdda xlatch_held.xp 10k noisy=0
rload_xn vdda xlatch_held.xn 10k noisy=0

.control
* The comparator is clocked and its devices are silent in a transient, so
* this figure is an estimate from .noise.
set valid = 1

* STEADY STATE
op
let level = 0.5 * v(vdda)
set lat_half = $&level
let level = v(vdda) - 0.5
set regen_start = $&level

* PREAMPLIFIER DC GAIN AND NOISE
ac lin 1 10 10
let gain = abs(v(xcore.amp_p) - v(xcore.amp_n)) / abs(v(top_p) - v(top_n))
set a0 = $&gain
noise v(xcore.amp_p, xcore.amp_n) vin_p dec 20 1k 100g
let preamp_out_v = onoise_total
set preamp_out_v = $&preamp_out_v

* FIRING EDGE
* A failed measure keeps an old value, so each one starts from zero and a
* zero left over voids the figure.
let fire_edge = @vlat[pwl]
let fire_time = fire_edge[2]
set t_fire = $&fire_time
let level = fire_time + 3.3n
set t_stop = $&level
tran 10p $t_stop
let amp_diff = v(xcore.amp_p) - v(xcore.amp_n)
let amp_cm = 0.5 * (v(xcore.amp_p) + v(xcore.amp_n))
let top_diff = v(top_p) - v(top_n)
let amp_at_fire = 0
let cm_at_fire = 0
let top_at_fire = 0
let nbias_at_fire = 0
meas tran amp_at_fire find amp_diff at=$t_fire
meas tran cm_at_fire find amp_cm at=$t_fire
meas tran top_at_fire find top_diff at=$t_fire
meas tran nbias_at_fire find v(nbias) at=$t_fire
let g_fire = 0
if top_at_fire ne 0
  let g_fire = amp_at_fire / top_at_fire
end
set g_fire = $&g_fire
set cm_at_fire = $&cm_at_fire
set nbias_at_fire = $&nbias_at_fire
if g_fire le 0 or cm_at_fire le 0 or nbias_at_fire le 0
  echo "no preamplifier levels at firing"
  set valid = 0
end

* LATCH INTEGRATION WINDOW
* From lat at half swing until the regeneration nodes have fallen by 0.5 V,
* where the cross-coupled PMOS begin to conduct.
let regen = 0.5 * (v(xcore.xlatch.regp) + v(xcore.xlatch.regn))
let window = 0
meas tran window trig v(lat) val=$lat_half rise=1 targ regen val=$regen_start fall=1
if window le 0
  echo "no latch window"
  set valid = 0
end
set window = $&window

* LATCH INPUT NOISE
* The held latch takes the input common mode and nbias of the firing edge, at
* which the window was timed; nbias sags there after the preamplifier starts.
set latch_v = 0
if $valid eq 1
  let band = 0.5 / window
  set band = $&band
  alter vlatch_cm dc = $cm_at_fire
  alter vlatch_bias dc = $nbias_at_fire
  op
  let held_split = abs(v(xlatch_held.xp) - v(xlatch_held.xn))
  if held_split gt 1m or v(xlatch_held.regp) lt $regen_start or v(xlatch_held.regn) lt $regen_start
    echo "held latch out of its integration phase"
    set valid = 0
  end
  noise v(xlatch_held.xp, xlatch_held.xn) vlatch_in dec 20 1k $band
  let latch_v = inoise_total
  set latch_v = $&latch_v
end

* TOTAL
* Both parts are referred through the gain at firing, which the preamplifier
* reaches before it settles; its noise is taken settled, on the safe side.
* 0.97 is the DAC attenuation, C_a over C_a plus the top-plate parasitics.
echo "gain at firing $g_fire, A_0 $a0, window $window s"
echo "latch inputs $cm_at_fire V, nbias $nbias_at_fire V at firing"
echo "preamplifier output $preamp_out_v V, latch alone $latch_v V"
if $preamp_out_v le 0 or $latch_v le 0
  set valid = 0
end
if $valid eq 1
  let noise_uv = 1e6 * sqrt(($preamp_out_v / $g_fire) ^ 2 + ($latch_v / $g_fire) ^ 2) / 0.97
  print noise_uv
else
  echo "no noise figure"
end
.endc

.end
