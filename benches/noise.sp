* rolsar comparator input-referred noise, an estimate from .noise

.include ../netlist/comparator_core.spice

.param vdda=3.3 vdd=1.2
.param r_hold=1meg

.include sequence.inc

* SMALL-SIGNAL INPUT
* The noiseless holders give the floating top plates a DC level and carry the
* AC input for op, ac and noise. Each transient sets r_hold to 1 Tohm first,
* since 1 Mohm would bleed the early residues off the 6.5 pF plates and leave
* the last trial about 20 mV off.
vin_p vcm hold_p dc 0 ac 0.5
vin_n vcm hold_n dc 0 ac 0.5 180
rhold_p hold_p top_p {r_hold} noisy=0
rhold_n hold_n top_n {r_hold} noisy=0

* HELD CORE
* A second comparator_core with lat high is held in its integration phase.
* Its latch inputs come from sources at the common mode of the last firing,
* and noiseless loads on the input-pair drains stand in for the node
* capacitance that they discharge. Without the loads the latch balances at
* its metastable point, with the input pair in triode and far too much noise.
xheld vcm vcm 0 vdda held_dec_p held_dec_n nb_tail nb_keep nb_ramp held_nb_latch vcm vcasc vdd vdda 0 comparator_core
vheld_cm xheld.amp_n 0 dc 2.9
vheld_in xheld.amp_p xheld.amp_n dc 0 ac 1
vheld_bias held_nb_latch 0 dc 0.8
rheld_xp vdda xheld.xlatch.xp 10k noisy=0
rheld_xn vdda xheld.xlatch.xn 10k noisy=0

* In the integration phase regp and regn have not yet split. Held at DC, the
* cross-coupled pair has a loop gain above one, and at ss_cold the operating
* point lands in a latched state (regp 2.27 V, regn 2.97 V). A noiseless
* 10 Mohm tie keeps them together; at the latch's bandwidth the impedance of
* the nodes' own capacitance is far below 10 Mohm, so the noise does not see it.
rheld_tie xheld.xlatch.regp xheld.xlatch.regn 10meg noisy=0

* Those nodes sit between devices in weak inversion, and at ss_cold the first
* operating point does not converge at all without a 1 Pohm path from every
* node to ground. It moves a top plate by under 1 uV over a conversion and
* is not a noise source.
.option rshunt=1e15

.control
set num_threads=1
* The comparator is clocked and its devices are silent in a transient, so
* the figure below is an estimate from .noise, referred through the gain that
* the transient finds at the last firing.
set valid = 1

* SETTLED PREAMPLIFIER
op
let level = 0.5 * v(vdda)
set vdda_half = $&level
let level = v(vdda) - 0.5
set regen_start = $&level
if v(xcore.xpreamp.run) lt $vdda_half
  echo "preamplifier tail off at the operating point"
  set valid = 0
end
let settled_cm = 0.5 * (v(xcore.amp_p) + v(xcore.amp_n))
let level = v(vdda) - 0.1 * (v(vdda) - settled_cm)
set tail_level = $&level
echo "settled output common mode $&settled_cm V"

* PREAMPLIFIER DC GAIN AND NOISE
ac lin 1 10 10
let gain = abs(v(xcore.amp_p) - v(xcore.amp_n)) / abs(v(top_p) - v(top_n))
set a0 = $&gain
noise v(xcore.amp_p, xcore.amp_n) vin_p dec 20 1k 100g
let preamp_out_v = onoise_total
set preamp_out_v = $&preamp_out_v

* CONVERSIONS AT BOTH DUTY LIMITS
* Every measure starts from zero and a zero left over voids the figure, since
* a failed measure keeps an old value. Results of the two duties are kept in
* the constants plot, which every later analysis can still read.
setplot const
let g_last = vector(2)
let window_last = vector(2)
let cm_last = vector(2)
let nb_last = vector(2)
let latch_v = vector(2)
set tail_worst = 0
set spread_worst = 0
set slot = 0
save lat top_p top_n nb_latch xcore.amp_p xcore.amp_n xcore.xpreamp.run xcore.xlatch.regp xcore.xlatch.regn
foreach duty 40 60
  let fraction = $duty / 100
  alterparam duty = $&fraction
  alterparam r_hold = 1e12
  reset
  let lat_pulse = @vlat[pulse]
  let first_fire = lat_pulse[2]
  let period = lat_pulse[6]
  let high = lat_pulse[5] + 1n
  let level = first_fire + 9 * period + 6n
  set t_stop = $&level
  tran 0.1n $t_stop
  if time[length(time) - 1] lt $t_stop - 1p
    echo "conversion stopped short of the last firing"
    set valid = 0
    break
  end
  let amp_diff = v(xcore.amp_p) - v(xcore.amp_n)
  let amp_cm = 0.5 * (v(xcore.amp_p) + v(xcore.amp_n))
  let top_diff = v(top_n) - v(top_p)
  let release_min = period
  let release_max = 0
  echo "duty $duty%"

* EVERY BIT
* Trial b is applied at the falling edge before its firing, f1 for the MSB.
  let bit = 0
  while bit lt 10
    let level = first_fire + (bit - 1) * period + high
    set t_fall = $&level
    let level = first_fire + bit * period - 1n
    set t_rise = $&level
    let run_at = 0
    let cm_at_run = 0
    let tail_at = 0
    let fire_at = 0
    let amp_at_fire = 0
    let top_at_fire = 0
    meas tran run_at when v(xcore.xpreamp.run)=$vdda_half rise=1 td=$t_fall
    meas tran fire_at when v(lat)=$vdda_half rise=1 td=$t_rise
    if run_at le 0 or fire_at le run_at
      echo "bit $&bit: no release before its firing"
      set valid = 0
      break
    end
    meas tran cm_at_run find amp_cm at=$&run_at
    meas tran amp_at_fire find amp_diff at=$&fire_at
    meas tran top_at_fire find top_diff at=$&fire_at
    if cm_at_run le 0 or top_at_fire eq 0
      echo "bit $&bit: no output level or residue"
      set valid = 0
      break
    end

* The tail delay ends where the output common mode has fallen from vdda by
* a tenth of its settled drop. It counts as zero where the outputs are
* already below that level at release.
    let tail = 0
    if cm_at_run gt $tail_level
      meas tran tail_at when amp_cm=$tail_level fall=1 td=$&run_at
      if tail_at le run_at or tail_at ge fire_at
        echo "bit $&bit: no tail delay"
        set valid = 0
        break
      end
      let tail = tail_at - run_at
    end
    let release = run_at - $t_fall
    let gain = amp_at_fire / top_at_fire
    if release lt release_min
      let release_min = release
    end
    if release gt release_max
      let release_max = release
    end
    if tail gt $tail_worst
      set tail_worst = $&tail
    end
    let label = 9 - bit
    echo "bit $&label: release $&release s, outputs $&cm_at_run V, tail $&tail s, residue $&top_at_fire V, gain $&gain"
    let bit = bit + 1
  end
  if $valid eq 0
    break
  end
  let spread = release_max - release_min
  if spread gt $spread_worst
    set spread_worst = $&spread
  end

* LAST FIRING
* The latch window runs from lat at half swing until the regeneration nodes
* have fallen by 0.5 V, where the cross-coupled PMOS begin to conduct.
  let regen = 0.5 * (v(xcore.xlatch.regp) + v(xcore.xlatch.regn))
  let window = 0
  let cm_at_fire = 0
  let nb_at_fire = 0
  meas tran window trig v(lat) val=$vdda_half rise=1 td=$t_rise targ regen val=$regen_start fall=1 td=$t_rise
  meas tran cm_at_fire find amp_cm at=$&fire_at
  meas tran nb_at_fire find v(nb_latch) at=$&fire_at
  if gain le 0 or window le 0 or cm_at_fire le 0 or nb_at_fire le 0
    echo "no gain, window or levels at the last firing"
    set valid = 0
    break
  end
  let g_last[$slot] = gain
  let window_last[$slot] = window
  let cm_last[$slot] = cm_at_fire
  let nb_last[$slot] = nb_at_fire
  let next = $slot + 1
  set slot = $&next
end

* LATCH INPUT NOISE
* The held core takes the latch input common mode and nb_latch of the last
* firing, at which its window was timed.
if $valid eq 1
  delete all
  alterparam r_hold = 1meg
  reset
  foreach slot 0 1
    let level = cm_last[$slot]
    alter vheld_cm dc = $&level
    let level = nb_last[$slot]
    alter vheld_bias dc = $&level
    op
    let held_split = abs(v(xheld.xlatch.xp) - v(xheld.xlatch.xn))
    if held_split gt 1m or v(xheld.xlatch.regp) lt $regen_start or v(xheld.xlatch.regn) lt $regen_start
      echo "held latch out of its integration phase"
      set valid = 0
      break
    end
    let level = 0.5 / window_last[$slot]
    set band = $&level
    noise v(xheld.xlatch.xp, xheld.xlatch.xn) vheld_in dec 20 1k $band
    let latch_v[$slot] = inoise_total
  end
end

* TOTAL
* Both parts are referred through the gain at the last firing. The
* preamplifier has not settled there, and its noise is taken settled, on the
* safe side. 0.97 is the DAC attenuation, C_a over C_a plus the top-plate
* parasitics.
if $valid eq 1
  if $preamp_out_v le 0 or vecmin(latch_v) le 0
    set valid = 0
  end
end
if $valid eq 1
  let preamp_in = 1e6 * $preamp_out_v / g_last / 0.97
  let latch_in = 1e6 * latch_v / g_last / 0.97
  let total = sqrt(preamp_in ^ 2 + latch_in ^ 2)
  let a0 = $a0
  let g_fire_duty40 = g_last[0]
  let g_fire_duty60 = g_last[1]
  let g_fire_last = vecmin(g_last)
  let window_duty40_ns = 1e9 * window_last[0]
  let window_duty60_ns = 1e9 * window_last[1]
  let latch_cm_duty40 = cm_last[0]
  let latch_cm_duty60 = cm_last[1]
  let nb_latch_duty40 = nb_last[0]
  let nb_latch_duty60 = nb_last[1]
  let preamp_duty40_uv = preamp_in[0]
  let preamp_duty60_uv = preamp_in[1]
  let latch_duty40_uv = latch_in[0]
  let latch_duty60_uv = latch_in[1]
  let noise_duty40_uv = total[0]
  let noise_duty60_uv = total[1]
  let tail_delay_ns = 1e9 * $tail_worst
  let release_spread_ns = 1e9 * $spread_worst
  let noise_uv = vecmax(total)
  print a0
  print g_fire_duty40
  print g_fire_duty60
  print g_fire_last
  print window_duty40_ns
  print window_duty60_ns
  print latch_cm_duty40
  print latch_cm_duty60
  print nb_latch_duty40
  print nb_latch_duty60
  print preamp_duty40_uv
  print latch_duty40_uv
  print noise_duty40_uv
  print preamp_duty60_uv
  print latch_duty60_uv
  print noise_duty60_uv
  print tail_delay_ns
  print release_spread_ns
  print noise_uv
else
  echo "no noise figure"
end
.endc

.end
