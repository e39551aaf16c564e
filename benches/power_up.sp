* rolsar power-up with vdda 1 ms ahead of vdd: reference and input currents while vdd is absent

.include $ROOT/netlist/cdac.spice
.include $ROOT/netlist/comparator_core.spice
.include $ROOT/netlist/sar_buffers.spice
.include $ROOT/netlist/rolsar_analog.spice

.param t_vdd=1m
.param vinp_level=0.5 vinn_level=0.5

* SUPPLIES
* vdda ramps up in the first 10 us, vref, vcm, ibias and the inputs in the
* next 10 us, and vdd over 100 us from 1 ms on. The transient stalls in the
* preamplifier's npn13G2 otherwise: at ss_cold no operating point is found
* with vdda up and every vdd node floating, pins that rise with vdda stall
* it at ff_hot as vdda passes 0.6 V, and a 10 us vdd ramp stalls it at tt
* where vdd_ok flips. With 1 us steps it still stalled at two crossings
* (fast and hot at low supply, slow and cold at vdda 3.63 V), so the step is
* held to 0.2 us.
vvdda vdda 0 pwl(0 0 10u {vdda})
vvdd vdd 0 pwl(0 0 {t_vdd} 0 {t_vdd+100u} {vdd})

* REFERENCES AND INPUTS
vvref vref_source 0 pwl(0 0 10u 0 20u 1.0)
rvref vref_source vref 50
vvcm vcm_source 0 pwl(0 0 10u 0 20u 1.5)
rvcm vcm_source vcm 500
vvinp vinp_source 0 pwl(0 0 10u 0 20u {vinp_level})
rvinp vinp_source vinp 1k
vvinn vinn_source 0 pwl(0 0 10u 0 20u {vinn_level})
rvinn vinn_source vinn 1k
ibias 0 ibias pwl(0 0 10u 0 20u 10u)
ribias ibias 0 10meg

* LOGIC
* sar_ctrl has no supply yet, so every output it drives is low. Once vdd is
* up it sits in its reset state, which tracks, so smp_top and smp_in come from
* a tie-high cell on vdd. Held low after vdd rises, they would force code 0
* onto the arrays with the inputs still on the bottom plates.
vlogic logic 0 0
rlogic logic logic_in 50
xtrack track vdd 0 sg13g2_tiehi
rtrack track track_in 50
xbuf track_in track_in logic_in logic_in logic_in logic_in logic_in logic_in logic_in logic_in logic_in logic_in
+ logic_in logic_in smp_top_n smp_in_n pre_en lat dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd 0 sar_buffers

* CONVERTER
xana vinp vinn vref vcm ibias logic_in smp_top_n smp_in_n pre_en lat dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec_p dec_n clk_lost vdd vdda 0 rolsar_analog
xload_p load_p dec_p vdd 0 sg13g2_inv_1
xload_n load_n dec_n vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4

* CASES
* The balanced inputs run first, then the full-scale difference. The window
* ends before vdd starts to rise.
.control
set num_threads=1
save i(vvref) i(vvinp) i(vvinn) v(vinp) v(vinn) v(vdd) v(xana.vdd_ok)
set vref_worst = 0
set input_worst = 0

foreach case balanced full_scale
  tran 0.2u 1.2m 0 0.2u

  foreach name vref_ua vinp_ua vinn_ua vinp_v vinn_v vdd_absent_v ok_absent_v ok_up_v
    unlet $name
  end
  let vref_current = 1e6*abs(i(vvref))
  let vinp_current = 1e6*abs(i(vvinp))
  let vinn_current = 1e6*abs(i(vvinn))
  meas tran vref_ua max vref_current from=100u to=950u
  meas tran vinp_ua max vinp_current from=100u to=950u
  meas tran vinn_ua max vinn_current from=100u to=950u
  meas tran vinp_v find v(vinp) at=500u
  meas tran vinn_v find v(vinn) at=500u
  meas tran vdd_absent_v max v(vdd) from=100u to=950u
  meas tran ok_absent_v max v(xana.vdd_ok) from=100u to=950u
  meas tran ok_up_v min v(xana.vdd_ok) from=1.1m to=1.2m
  echo "vref_absent_{$case}_ua = $&vref_ua"
  echo "vinp_absent_{$case}_ua = $&vinp_ua"
  echo "vinn_absent_{$case}_ua = $&vinn_ua"
  echo "vinp_{$case}_v = $&vinp_v"
  echo "vinn_{$case}_v = $&vinn_v"
  echo "vdd_absent_{$case}_v = $&vdd_absent_v"
  echo "vdd_ok_absent_{$case}_v = $&ok_absent_v"
  echo "vdd_ok_up_{$case}_v = $&ok_up_v"

  if vref_ua > $vref_worst
    set vref_worst = "$&vref_ua"
  end
  if vinp_ua > $input_worst
    set input_worst = "$&vinp_ua"
  end
  if vinn_ua > $input_worst
    set input_worst = "$&vinn_ua"
  end

  alterparam vinp_level=1.0
  alterparam vinn_level=0
  reset
end

echo "vref_absent_ua = $vref_worst"
echo "input_absent_ua = $input_worst"
.endc

.end
