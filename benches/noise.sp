* rolsar comparator input-referred noise, an estimate from .noise

.include ../netlist/comparator_core.spice

.param vdda=3.3 vdd=1.2

* SUPPLIES AND BIAS
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
vvcm vcm_source 0 1.5
rvcm vcm_source vcm 500
ibias 0 ibias 10u
ribias ibias 0 10meg
xbias ibias vcm nbias vcasc vdda 0 bias

* TOP PLATES
* The top plates float during a decision. The noiseless 1 Mohm resistors only
* give them a DC level, and carry the AC input for the gain.
vbottom bottom_source 0 0.5
rbottom_p bottom_source bottom_p 50
rbottom_n bottom_source bottom_n 50
xarray_p top_p bottom_p cap_cmim w=2u l=2u m=1025
xarray_n top_n bottom_n cap_cmim w=2u l=2u m=1025
vin_p vcm hold_p dc 0 ac 0.5
vin_n vcm hold_n dc 0 ac 0.5 180
rhold_p hold_p top_p 1meg noisy=0
rhold_n hold_n top_n 1meg noisy=0

* CONTROLS
* Preamplifier on, latch in reset, so the latch input pair loads it.
ven pre_en_source 0 {vdda}
ren pre_en_source pre_en 50
venb pre_en_b_source 0 0
renb pre_en_b_source pre_en_b 50
vlat lat_source 0 pwl(0 0 1n 0 2n {vdda})
rlat lat_source lat 50

* COMPARATOR AND LOADS
xcore top_p top_n pre_en pre_en_b lat dec_p dec_n nbias vcasc vdd vdda 0 comparator_core
xload_p load_p dec_p vdd 0 sg13g2_inv_1
xload_n load_n dec_n vdd 0 sg13g2_inv_1

* LATCH INPUT PAIR
* Same devices as the latch input pair, clock switch and current limit, held
* in the evaluation phase with noiseless loads.
vpair_cm pair_cm 0 2.9
vpair_in pair_cm pair_g dc 0 ac 1
xpair_p pair_dp pair_g pair_s 0 sg13_hv_nmos w=16u l=0.6u ng=4
xpair_n pair_dn pair_cm pair_s 0 sg13_hv_nmos w=16u l=0.6u ng=4
xpair_clock pair_s vdda pair_lim 0 sg13_hv_nmos w=4u l=0.45u ng=1
xpair_limit pair_lim nbias 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=8
rpair_p vdda pair_dp 10k noisy=0
rpair_n vdda pair_dn 10k noisy=0

.control
* The comparator is clocked and its devices are silent in a transient, so
* this figure is an estimate from .noise.
op
let output_cm = v(xcore.amp_p)
alter vpair_cm dc = $&output_cm
let level = 0.5 * v(vdda)
set lat_half = $&level
let level = v(vdda) - 0.5
set regen_start = $&level

* PREAMPLIFIER GAIN AND NOISE
ac lin 1 10 10
let gain = abs(v(xcore.amp_p) - v(xcore.amp_n)) / abs(v(top_p) - v(top_n))
set a0 = $&gain
noise v(xcore.amp_p, xcore.amp_n) vin_p dec 20 1k 100g
setplot noise2
let preamp_v = onoise_total / $a0
set preamp_v = $&preamp_v

* LATCH INTEGRATION WINDOW
* From lat at half swing until the regeneration nodes have fallen by 0.5 V,
* where the cross-coupled PMOS begin to conduct.
tran 5p 6n
let regen = 0.5 * (v(xcore.xlatch.regp) + v(xcore.xlatch.regn))
meas tran window trig v(lat) val=$lat_half rise=1 targ regen val=$regen_start fall=1
let band = 0.5 / window
set band = $&band
set window = $&window

* LATCH INPUT NOISE
noise v(pair_dp, pair_dn) vpair_in dec 20 1k $band
setplot noise4
let latch_v = inoise_total
set latch_v = $&latch_v

* TOTAL
* 0.97 is the DAC attenuation, C_a over C_a plus the top-plate parasitics.
let noise_uv = 1e6 * sqrt($preamp_v ^ 2 + ($latch_v / $a0) ^ 2) / 0.97
echo "gain $a0, window $window s"
echo "preamplifier $preamp_v V, latch alone $latch_v V"
print noise_uv
.endc

.end
