* rolsar power-up in either order, supply ramps and a vdd brown-out: reference and input currents

.include $ROOT/netlist/cdac.spice
.include $ROOT/netlist/comparator_core.spice
.include $ROOT/netlist/sar_buffers.spice
.include $ROOT/netlist/rolsar_analog.spice

* SEQUENCE
* Each supply rises from ta0/td0 to ta1/td1 and falls from ta2/td2 to ta3/td3
* over 100 us. The pins (vref, vcm, the inputs and ibias) go from their low to
* their high levels between tp0 and tp1 and back between tp2 and tp3. vdd dips
* to 0.7 V between tb0 and tb3 when a case has a brown-out.
.param vinp_low=0 vinn_low=0 vref_low=0 vcm_low=0
.param vinp_high=0.5 vinn_high=0.5
.param ta0=0 ta1=10u ta2=590u ta3=690u
.param td0=200u td1=300u td2=450u td3=550u
.param tb0=350u tb1=370u tb2=390u tb3=410u
.param tp0=10u tp1=30u tp2=560u tp3=580u
.param t_conv=1

* SUPPLIES
* The step is held to 0.1 us. With longer steps the transient stalls in the
* preamplifier's npn13G2 at the supply ramps (at ss_cold, as vdda rises through
* 0.65 V), and where it stalls moves with a few fF of the extraction. At
* ss_cold no operating point is found with vdda up and every vdd node floating.
vvdda vdda 0 pwl(0 0 {ta0} 0 {ta1} {vdda} {ta2} {vdda} {ta3} 0)
vvdd vdd 0 pwl(0 0 {td0} 0 {td1} {vdd} {tb0} {vdd} {tb1} 0.7 {tb2} 0.7 {tb3} {vdd} {td2} {vdd} {td3} 0)

* REFERENCES AND INPUTS
vvref vref_source 0 pwl(0 {vref_low} {tp0} {vref_low} {tp1} 1.0 {tp2} 1.0 {tp3} {vref_low})
rvref vref_source vref 50
vvcm vcm_source 0 pwl(0 {vcm_low} {tp0} {vcm_low} {tp1} 1.5 {tp2} 1.5 {tp3} {vcm_low})
rvcm vcm_source vcm 500
vvinp vinp_source 0 pwl(0 {vinp_low} {tp0} {vinp_low} {tp1} {vinp_high} {tp2} {vinp_high} {tp3} {vinp_low})
rvinp vinp_source vinp 1k
vvinn vinn_source 0 pwl(0 {vinn_low} {tp0} {vinn_low} {tp1} {vinn_high} {tp2} {vinn_high} {tp3} {vinn_low})
rvinn vinn_source vinn 1k
ibias 0 ibias pwl(0 0 {tp0} 0 {tp1} 10u {tp2} 10u {tp3} 0)
ribias ibias 0 10meg

* LOGIC
* sar_ctrl's outputs come from cells on vdd, so they are low while vdd is
* absent and follow vdd through its ramps. The converter tracks (reset state)
* except in a 2 us window from t_conv, where it converts with the switches open
* and every code bit, pre_en and lat switching between 0 and 1 four times.
vconv conv_s 0 pwl(0 0 {t_conv} 0 {t_conv+1n} {vdd} {t_conv+2u} {vdd} {t_conv+2u+1n} 0)
rconv conv_s conv 50
xtrack track conv vdd 0 sg13g2_inv_1
rtrack track track_in 50
vcode code_s 0 pwl(0 0 {t_conv+0.25u} 0 {t_conv+0.25u+1n} {vdd} {t_conv+0.75u} {vdd} {t_conv+0.75u+1n} 0
+ {t_conv+1.25u} 0 {t_conv+1.25u+1n} {vdd} {t_conv+1.75u} {vdd} {t_conv+1.75u+1n} 0)
rcode code_s code_in 50
xbuf track_in track_in code_in code_in code_in code_in code_in code_in code_in code_in code_in code_in
+ code_in code_in smp_top_n smp_in_n pre_en lat dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd 0 sar_buffers

* CONVERTER
xana vinp vinn vref vcm ibias conv smp_top_n smp_in_n pre_en lat dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec_p dec_n clk_lost vdd vdda 0 rolsar_analog
xload_p load_p dec_p vdd 0 sg13g2_inv_1
xload_n load_n dec_n vdd 0 sg13g2_inv_1

* CURRENT METERS
* Each pin's current through a 5 us first-order filter (1 V a uA), as a meter
* reads it. A switch edge couples a few tenths of a pC through the switches'
* overlap capacitance, which counts here at its charge, not its nanosecond peak.
fmeter_vref 0 meter_vref vvref -1
rmeter_vref meter_vref 0 1meg
cmeter_vref meter_vref 0 5p
fmeter_vinp 0 meter_vinp vvinp -1
rmeter_vinp meter_vinp 0 1meg
cmeter_vinp meter_vinp 0 5p
fmeter_vinn 0 meter_vinn vvinn -1
rmeter_vinn meter_vinn 0 1meg
cmeter_vinn meter_vinn 0 5p

* The step collapsed in the npn13G2 where a supply falls and the reference
* switches open, and in the up_shifters' leaker nodes near 0 V. Every node
* gets a 1 Tohm shunt and gmin is 1e-9: the junctions on one pin then add at
* most some tens of nA, far below the 1 uA rows.
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-9

* CASES
* vdda first, inputs balanced and at full-scale difference: vdd absent, then
* its ramp, a brown-out, and vdd falling and vdda falling again. vdd first,
* every pin at 0.3 V, and with vinp and vref held at 1.0 V (an input must not
* pass vref once vdda is up): vdda absent while the converter tracks and while
* it converts, then vdda's ramp, and every supply falling again.
.control
set num_threads=1
save i(vvref) i(vvinp) i(vvinn) v(meter_vref) v(meter_vinp) v(meter_vinn) v(vinp) v(vinn) v(vdd) v(vdda)
+ v(xana.vdd_ok) v(xana.xvdd_watch.ok_b) v(conv)
set names = ( vdda_first_balanced vdda_first_full_scale vdd_first_rated vdd_first_full_scale )
let vref_absent = 0
let input_absent = 0
let vdda_absent_vref = 0
let vdda_absent_input = 0
let full_scale_input = 0
let ramp_vref = 0
let ramp_input = 0
let ok_rise_low = 10
let ok_rise_high = 0
let ok_fall_low = 10

foreach index 1 2 3 4
  set case = $names[$index]
  if $index = 2
    alterparam vinp_high=1.0
    alterparam vinn_high=0
  end
  if $index > 2
    alterparam vinp_high=0.5
    alterparam vinn_high=0.5
    alterparam vinp_low=0.3
    alterparam vref_low=0.3
    alterparam vcm_low=0.3
    alterparam td0=0
    alterparam td1=10u
    alterparam ta0=200u
    alterparam ta1=300u
    alterparam tp0=310u
    alterparam tp1=330u
    alterparam tp2=350u
    alterparam tp3=370u
    alterparam ta2=380u
    alterparam ta3=480u
    alterparam td2=490u
    alterparam td3=590u
    alterparam tb0=1
    alterparam tb1=1
    alterparam tb2=1
    alterparam tb3=1
    alterparam t_conv=100u
  end
  if $index = 4
    alterparam vref_low=1.0
    alterparam vinp_low=1.0
    alterparam vinp_high=1.0
    alterparam vinn_high=0
  end
  * Each case stops just before its last supply reaches 0 V, where the npn13G2 stall.
  set stop = 689u
  if $index > 2
    set stop = 589u
  end
  reset
  tran 0.1u $stop 0 0.1u
  let time_end = vecmax(time)

  * A measure that finds nothing keeps these values, which fail the rows.
  foreach name vref_peak vinp_peak vinn_peak ramp_vref_peak ramp_vinp_peak ramp_vinn_peak
    let $name = 1e6
  end
  foreach name ok_rise_v ok_fall_v ok_return_v conv_high
    let $name = -1
  end
  let vref_current = abs(v(meter_vref))
  let vinp_current = abs(v(meter_vinp))
  let vinn_current = abs(v(meter_vinn))
  let vref_edge = 1e6*abs(i(vvref))
  meas tran vref_edge_peak max vref_edge from=20u to=$stop
  meas tran ramp_vref_peak max vref_current from=195u to=$stop
  meas tran ramp_vinp_peak max vinp_current from=195u to=$stop
  meas tran ramp_vinn_peak max vinn_current from=195u to=$stop

  if $index < 3
    meas tran vref_peak max vref_current from=40u to=195u
    meas tran vinp_peak max vinp_current from=40u to=195u
    meas tran vinn_peak max vinn_current from=40u to=195u
    * The decision is taken at ok_b, since vdd_ok itself rises slowly on purpose.
    meas tran ok_rise_v find v(vdd) when v(xana.xvdd_watch.ok_b)=1.5 fall=1
    meas tran ok_fall_v find v(vdd) when v(xana.xvdd_watch.ok_b)=1.5 rise=1 td=340u
    meas tran ok_return_v find v(vdd) when v(xana.xvdd_watch.ok_b)=1.5 fall=1 td=370u
    echo "vdd_ok_rise_{$case}_v = $&ok_rise_v"
    echo "vdd_ok_brown_out_fall_{$case}_v = $&ok_fall_v"
    echo "vdd_ok_brown_out_rise_{$case}_v = $&ok_return_v"
    * A transient that stopped short gives no figure.
    if time_end < $stop - 1n
      echo "case $case stopped at $&time_end"
      foreach name vref_peak vinp_peak vinn_peak ramp_vref_peak ramp_vinp_peak ramp_vinn_peak
        let $name = 1e6
      end
      foreach name ok_rise_v ok_fall_v ok_return_v conv_high
        let $name = -1
      end
    end
    if vref_peak > vref_absent
      let vref_absent = vref_peak
    end
    if vinp_peak > input_absent
      let input_absent = vinp_peak
    end
    if vinn_peak > input_absent
      let input_absent = vinn_peak
    end
    if ok_rise_v < ok_rise_low
      let ok_rise_low = ok_rise_v
    end
    if ok_return_v < ok_rise_low
      let ok_rise_low = ok_return_v
    end
    if ok_rise_v > ok_rise_high
      let ok_rise_high = ok_rise_v
    end
    if ok_return_v > ok_rise_high
      let ok_rise_high = ok_return_v
    end
    if ok_fall_v < ok_fall_low
      let ok_fall_low = ok_fall_v
    end
  else
    * The converting window must have run, or the vdda-absent figures stand for tracking alone.
    meas tran conv_high max v(conv) from=100.5u to=101.5u
    meas tran vref_peak max vref_current from=20u to=195u
    meas tran vinp_peak max vinp_current from=20u to=195u
    meas tran vinn_peak max vinn_current from=20u to=195u
    echo "converting_{$case}_v = $&conv_high"
    * A transient that stopped short gives no figure.
    if time_end < $stop - 1n
      echo "case $case stopped at $&time_end"
      foreach name vref_peak vinp_peak vinn_peak ramp_vref_peak ramp_vinp_peak ramp_vinn_peak
        let $name = 1e6
      end
      foreach name ok_rise_v ok_fall_v ok_return_v conv_high
        let $name = -1
      end
    end
    if conv_high < 0.5
      let vref_peak = 1e6
      let vinp_peak = 1e6
    end
    if $index = 3
      if vref_peak > vdda_absent_vref
        let vdda_absent_vref = vref_peak
      end
      if vinp_peak > vdda_absent_input
        let vdda_absent_input = vinp_peak
      end
      if vinn_peak > vdda_absent_input
        let vdda_absent_input = vinn_peak
      end
    else
      if vinp_peak > full_scale_input
        let full_scale_input = vinp_peak
      end
      if vinn_peak > full_scale_input
        let full_scale_input = vinn_peak
      end
    end
  end
  echo "vref_peak_{$case}_ua = $&vref_peak"
  echo "vinp_peak_{$case}_ua = $&vinp_peak"
  echo "vinn_peak_{$case}_ua = $&vinn_peak"
  echo "ramp_vref_peak_{$case}_ua = $&ramp_vref_peak"
  echo "vref_edge_peak_{$case}_ua = $&vref_edge_peak"
  echo "ramp_vinp_peak_{$case}_ua = $&ramp_vinp_peak"
  echo "ramp_vinn_peak_{$case}_ua = $&ramp_vinn_peak"
  if ramp_vref_peak > ramp_vref
    let ramp_vref = ramp_vref_peak
  end
  if ramp_vinp_peak > ramp_input
    let ramp_input = ramp_vinp_peak
  end
  if ramp_vinn_peak > ramp_input
    let ramp_input = ramp_vinn_peak
  end
end

echo "vref_absent_ua = $&vref_absent"
echo "input_absent_ua = $&input_absent"
echo "vdda_absent_vref_ua = $&vdda_absent_vref"
echo "vdda_absent_input_ua = $&vdda_absent_input"
echo "full_scale_input_ua = $&full_scale_input"
echo "ramp_vref_ua = $&ramp_vref"
echo "ramp_input_ua = $&ramp_input"
echo "vdd_ok_rise_low_v = $&ok_rise_low"
echo "vdd_ok_rise_high_v = $&ok_rise_high"
echo "vdd_ok_fall_low_v = $&ok_fall_low"
.endc

.end
