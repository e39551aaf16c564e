clk_watch: trip times with the clock stopped in either phase, no trip at 12 MHz, release, current and sink margin

* TIMELINE
* 38 periods at 40% duty, stopped low, 38 periods at 60% duty, stopped high,
* then a few periods to see the release after the high stop.
.param per = {1/12e6}
.param n_run = 38
.param t_stop = 2u
.param t_a = 100n
.param t_b = {t_a + n_run*per + t_stop}
.param t_s = {t_b + n_run*per}
.param t_r = {t_s + t_stop}
.param t_c = {t_r + 0.5*per}
.param t_end = {t_c + 6*per}

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvdd_watch vdd_watch 0 {vdd}
vvdd_leak vdd_leak 0 {vdd}
vvdda vdda 0 {vdda}
vvcm vcm_source 0 1.5
rvcm vcm_source vcm 500
ibias 0 ibias 10u
ribias ibias 0 10meg
xbias ibias vcm nb_tail nb_keep nb_ramp nb_latch vcasc vdda 0 bias

* CLOCK
* The segments are in series and never overlap. The step holds the clock high
* from t_s to t_r.
vclk_a clk_source seg_1 pulse(0 {vdd} {t_a} 1n 1n {0.4*per - 1n} {per} {n_run})
vclk_b seg_1 seg_2 pulse(0 {vdd} {t_b} 1n 1n {0.6*per - 1n} {per} {n_run})
vclk_step seg_2 seg_3 pulse(0 {vdd} {t_s} 1n 1n {t_r - t_s - 1n} {2*t_end} 1)
vclk_c seg_3 0 pulse(0 {vdd} {t_c} 1n 1n {0.5*per - 1n} {per} 6)
rclk clk_source clk_pad 50
xclkbuf clk clk_pad vdd 0 sg13g2_buf_4

* CELL AND LOAD
xwatch clk nb_keep clk_lost vdd_watch 0 clk_watch
xload lost_load clk_lost vdd 0 sg13g2_inv_1
croute clk_lost 0 10f

* LEAKAGE COPIES
* The timing capacitor is held at its trip level with its reset switch off,
* once with the sink on and once with the sink's gate at vss.
vlow vlow 0 0
vhigh vhigh 0 {vdd}
xleak_h_on vlow nb_keep lost_h_on vdd_leak 0 clk_watch
xleak_h_off vlow 0 lost_h_off vdd_leak 0 clk_watch
xleak_l_on vhigh nb_keep lost_l_on vdd_leak 0 clk_watch
xleak_l_off vhigh 0 lost_l_off vdd_leak 0 clk_watch
vhold_h_on xleak_h_on.cap_h 0 {0.6*vdd}
vhold_h_off xleak_h_off.cap_h 0 {0.6*vdd}
vhold_l_on xleak_l_on.cap_l 0 {0.6*vdd}
vhold_l_off xleak_l_off.cap_l 0 {0.6*vdd}

.csparam per = {per}
.csparam n_run = {n_run}
.csparam t_a = {t_a}
.csparam t_b = {t_b}
.csparam t_s = {t_s}
.csparam t_r = {t_r}
.csparam t_end = {t_end}
.csparam supply = {vdd}

.option method=gear reltol=1e-4

.control
set num_threads=1
save clk clk_lost xwatch.cap_h xwatch.cap_l i(vvdd_watch) i(vhold_h_on) i(vhold_h_off) i(vhold_l_on) i(vhold_l_off)
tran 0.2n $&t_end 0 2n

let half = supply/2
let valid = 1

* EDGES
foreach name edge_low trip_low edge_back_low release_low edge_high trip_high edge_back_high release_high
  let $name = -1
end
let from = t_a + (n_run - 1)*per
meas tran edge_low when v(clk)=$&half fall=1 td=$&from
meas tran trip_low when v(clk_lost)=$&half rise=1 td=$&from
let from = t_b - 10n
meas tran edge_back_low when v(clk)=$&half rise=1 td=$&from
meas tran release_low when v(clk_lost)=$&half fall=1 td=$&from
let from = t_s - 10n
meas tran edge_high when v(clk)=$&half rise=1 td=$&from
meas tran trip_high when v(clk_lost)=$&half rise=1 td=$&from
let from = t_r - 10n
meas tran edge_back_high when v(clk)=$&half fall=1 td=$&from
meas tran release_high when v(clk_lost)=$&half fall=1 td=$&from
foreach name edge_low trip_low edge_back_low release_low edge_high trip_high edge_back_high release_high
  if $name < 0
    echo "clk_watch: no $name event"
    let valid = 0
  end
end

* RECHARGE
* Each capacitor back within 10% of vdd after the clock returns
let recharge_h = -1
let recharge_l = -1
let nearly_full = 0.9*supply
meas tran recharge_h when v(xwatch.cap_h)=$&nearly_full rise=1 td=$&edge_back_low
meas tran recharge_l when v(xwatch.cap_l)=$&nearly_full rise=1 td=$&edge_back_high
if recharge_h < 0 or recharge_l < 0
  echo "clk_watch: no recharge"
  let valid = 0
end
let recharge_ns = 1e9*(recharge_h - edge_back_low)
if 1e9*(recharge_l - edge_back_high) > recharge_ns
  let recharge_ns = 1e9*(recharge_l - edge_back_high)
end

* TRIP LEVELS
let vtrip_h = -1
let vtrip_l = -1
let from = t_a + (n_run - 1)*per
meas tran vtrip_h find v(xwatch.cap_h) when v(clk_lost)=$&half rise=1 td=$&from
let from = t_s - 10n
meas tran vtrip_l find v(xwatch.cap_l) when v(clk_lost)=$&half rise=1 td=$&from
if vtrip_h < 0 or vtrip_l < 0
  echo "clk_watch: no trip level"
  let valid = 0
end

* FALSE TRIPS
* Rises of clk_lost in the running windows, each from its second period on
let n = length(time)
let lost = v(clk_lost) gt half
let running_a = (time ge t_a + per) and (time le t_a + n_run*per)
let running_b = (time ge t_b + per) and (time le t_s)
let running = running_a or running_b
let late = lost[1,n-1]
let early = lost[0,n-2]
let false_trips = mean(late*(1-early)*running[1,n-1])*(n-1)

* HEADROOM
* Lowest capacitor voltage while the clock runs, above the trip level
let cap_min_h = vecmin(v(xwatch.cap_h)*running + supply*(1 - running))
let cap_min_l = vecmin(v(xwatch.cap_l)*running + supply*(1 - running))
let running_headroom_v = cap_min_h - vtrip_h
if cap_min_l - vtrip_l < running_headroom_v
  let running_headroom_v = cap_min_l - vtrip_l
end

* CURRENT
foreach name i_run_a i_run_b i_stop_low i_stop_high
  let $name = 1
end
let from = t_a + 6*per
let to = t_a + n_run*per
meas tran i_run_a avg i(vvdd_watch) from=$&from to=$&to
let from = t_b + 6*per
let to = t_b + n_run*per
meas tran i_run_b avg i(vvdd_watch) from=$&from to=$&to
meas tran i_stop_low avg i(vvdd_watch) from=$&edge_low to=$&edge_back_low
meas tran i_stop_high avg i(vvdd_watch) from=$&edge_high to=$&edge_back_high
let watch_current_ua = 0
foreach name i_run_a i_run_b i_stop_low i_stop_high
  if $name > 0
    echo "clk_watch: no $name average"
    let valid = 0
  end
  let current = -1e6*$name
  echo "clk_watch: $name average $&current uA"
  if current > watch_current_ua
    let watch_current_ua = current
  end
end

let trip_low_ns = 1e9*(trip_low - edge_low)
let trip_high_ns = 1e9*(trip_high - edge_high)
let release_low_ns = 1e9*(release_low - edge_back_low)
let release_high_ns = 1e9*(release_high - edge_back_high)

* FIGURES
if valid > 0
  echo "trip_low_ns = $&trip_low_ns"
  echo "trip_high_ns = $&trip_high_ns"
  let trip_min_ns = trip_low_ns
  let trip_max_ns = trip_high_ns
  if trip_high_ns < trip_low_ns
    let trip_min_ns = trip_high_ns
    let trip_max_ns = trip_low_ns
  end
  echo "trip_min_ns = $&trip_min_ns"
  echo "trip_max_ns = $&trip_max_ns"
  echo "false_trips = $&false_trips"
  echo "watch_current_ua = $&watch_current_ua"
  let release_ns = release_low_ns
  if release_high_ns > release_ns
    let release_ns = release_high_ns
  end
  echo "release_low_ns = $&release_low_ns"
  echo "release_high_ns = $&release_high_ns"
  echo "release_ns = $&release_ns"
  echo "recharge_ns = $&recharge_ns"
  echo "trip_level_low_v = $&vtrip_h"
  echo "trip_level_high_v = $&vtrip_l"
  echo "running_headroom_v = $&running_headroom_v"
else
  echo "clk_watch: run void, no figures"
end
set run_valid = $&valid

* LEAKAGE
* Each held source sinks the sink's current less the switch leakage, or takes
* the leakage alone with the sink off. The operating point is a new plot, so
* only shell variables carry over.
alter vhold_h_on dc = $&vtrip_h
alter vhold_h_off dc = $&vtrip_h
alter vhold_l_on dc = $&vtrip_l
alter vhold_l_off dc = $&vtrip_l
op
let leak_h = i(vhold_h_off)
let leak_l = i(vhold_l_off)
let sink_h = leak_h - i(vhold_h_on)
let sink_l = leak_l - i(vhold_l_on)
let sink_h_na = 1e9*sink_h
let sink_l_na = 1e9*sink_l
let leak_h_pa = 1e12*leak_h
let leak_l_pa = 1e12*leak_l
* A leakage below 1 fA counts as 1 fA, so that the margin stays finite.
if leak_h < 1e-15
  let leak_h = 1e-15
end
if leak_l < 1e-15
  let leak_l = 1e-15
end
let leakage_margin = sink_h/leak_h
if sink_l/leak_l < leakage_margin
  let leakage_margin = sink_l/leak_l
end
if $run_valid > 0
  echo "sink_h_na = $&sink_h_na"
  echo "leak_h_pa = $&leak_h_pa"
  echo "sink_l_na = $&sink_l_na"
  echo "leak_l_pa = $&leak_l_pa"
  echo "leakage_margin = $&leakage_margin"
end
.endc

.end
