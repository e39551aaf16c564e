* rolsar comparator offset at the last bit of a conversion, one mismatch sample

.include ../netlist/comparator_core.spice

.param vdda=3.3 vdd=1.2

.include sequence.inc

.control
set num_threads=1
save top_p top_n lat xcore.xlatch.regp xcore.xlatch.regn
set step = 1n
set edge = 8.192e-3

* THRESHOLD SEARCH
* Only the last trial moves, so every run has the same history. regn - regp
* at the end of the latch window is linear in the input over +-2 mV, and its
* zero lies within 0.05 mV of the threshold of the finished decision, so
* secant steps on it settle in two or three runs. The second duty starts
* from the first one's threshold and slope. The top-plate differential
* follows the last trial linearly and is taken at the threshold along the
* same secant.
setplot const
let offsets = vector(2)
let searches = vector(2)
set slot = 0
set start = 0
set first_step = 1m
set known_slope = 0
set known_top_slope = 0
foreach duty 40 60
  let fraction = $duty / 100
  alterparam duty = $&fraction
  reset
  let lat_pulse = @vlat[pulse]
  let level = lat_pulse[2] + 9 * lat_pulse[6] - 1n
  set t_last = $&level
  let level = lat_pulse[2] + 9 * lat_pulse[6] + 3n
  set t_stop = $&level
  let level = 0.5 * lat_pulse[1]
  set lat_half = $&level
  let level = lat_pulse[1] - 0.5
  set regen_start = $&level
  set trial = $start
  set runs = 0
  set found = 0
  while $found eq 0
    alterparam last_trial = $trial
    reset
    tran $step $t_stop
    if time[length(time) - 1] lt $t_stop - 1p
      echo "search run stopped short of the last firing"
      quit 1
    end
    let fire_at = 0
    let window_end = 0
    let top_at_fire = 0
    let parted = 0
    let top_diff = v(top_n) - v(top_p)
    let regen = 0.5 * (v(xcore.xlatch.regp) + v(xcore.xlatch.regn))
    let split = v(xcore.xlatch.regn) - v(xcore.xlatch.regp)
    meas tran fire_at when v(lat)=$lat_half rise=1 td=$t_last
    meas tran window_end when regen=$regen_start fall=1 td=$t_last
    meas tran top_at_fire find top_diff at=$&fire_at
    meas tran parted find split at=$&window_end
    if fire_at le 0 or window_end le fire_at or top_at_fire eq 0
      echo "no firing or latch window in the search"
      quit 1
    end

* NEXT TRIAL
* A secant step that points the wrong way or exceeds 2 mV is replaced by a
* fixed step towards the threshold. The search ends once the step is under
* 0.5 mV, or 0.25 mV on the slope of the other duty.
    let toward = $first_step
    if parted lt 0
      let toward = -$first_step
    end
    let next = $trial + toward
    let slope = $known_slope
    let top_slope = $known_top_slope
    let settle = 0.25m
    if $runs gt 0
      let slope = (parted - $parted_before) / ($trial - $trial_before)
      let top_slope = (top_at_fire - $top_before) / ($trial - $trial_before)
      let settle = 0.5m
    end
    if slope lt 0
      let guess = $trial - parted / slope
      if abs(guess - $trial) lt 2m
        let next = guess
      end
      if abs(next - $trial) lt settle
        set found = 1
        let threshold = top_at_fire + (next - $trial) * top_slope
        set known_slope = $&slope
        set known_top_slope = $&top_slope
      end
    end
    set trial_before = $trial
    set parted_before = $&parted
    set top_before = $&top_at_fire
    set trial = $&next
    let count = $runs + 1
    set runs = $&count

* BRACKET EDGE
* A sample whose threshold lies beyond the search range would end at its
* edge, so such a run prints no figure and fails, as does one that does not
* settle in eight runs.
    if abs(next) ge $edge
      echo "offset search left the range of +-$edge V"
      quit 1
    end
    if $runs ge 8 and $found eq 0
      echo "offset search did not settle"
      quit 1
    end
  end
  let offsets[$slot] = threshold
  let searches[$slot] = $runs
  set start = $trial
  set first_step = 0.5m
  let next = $slot + 1
  set slot = $&next
end

* OFFSET
* The comparator input (inp - inn) at which the last decision turns, at the
* duty with the larger offset.
let offset_duty40_mv = 1e3 * offsets[0]
let offset_duty60_mv = 1e3 * offsets[1]
let offset_mv = offset_duty40_mv
if abs(offset_duty60_mv) gt abs(offset_duty40_mv)
  let offset_mv = offset_duty60_mv
end
echo "search runs $&searches"
print offset_duty40_mv
print offset_duty60_mv
print offset_mv
.endc

.end
