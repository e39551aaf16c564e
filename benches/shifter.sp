shifter: up_shifter delay on its four loads, break before make at the drivers, and the outputs with vdd absent

.include $ROOT/netlist/cdac.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvss vss 0 0
vvcm vcm_source 0 1.5
rvcm vcm_source vcm 500
vvref vref_source 0 1.0
rvref vref_source vref 50

* LOGIC STIMULUS
vlogic logic 0 pulse(0 {vdd} 20n 1n 1n 49n 200n)
rsmp_in logic smp_in_a 50
rsmp_top logic smp_top_a 50
rpre_en logic pre_en_a 50
rlat logic lat_a 50
xbuf_smp_in smp_in_x smp_in_a vdd vss sg13g2_buf_1
xbuf_smp_top smp_top_x smp_top_a vdd vss sg13g2_buf_1
xbuf_pre_en pre_en_x pre_en_a vdd vss sg13g2_buf_1
xbuf_lat lat_x lat_a vdd vss sg13g2_buf_1

* SHIFTERS
xsmp_in smp_in_x smp_in_out smp_in_out_b vdd vdda vss up_shifter
xsmp_top smp_top_x smp_top_out smp_top_out_b vdd vdda vss up_shifter
xpre_en pre_en_x pre_en_out pre_en_out_b vdd vdda vss up_shifter
xlat lat_x lat_out lat_out_b vdd vdda vss up_shifter

* LOADS
* One smp_in and one smp_top shifter serve both sides, so both DAC halves hang
* on them. The logic feeds these two inverted, so smp_in and smp_top are out_b.
vvin_p vin_p_source 0 0.5
rvin_p vin_p_source vin_p 1k
vvin_n vin_n_source 0 0.5
rvin_n vin_n_source vin_n 1k
* The logic's enable is smp_in_x, as smp_in_n in the converter. The P side
* applies code 1000000000, so its MSB driver pulls up and the others down.
xcdac_p top_p vin_p vcm vdd vss vss vss vss vss vss vss vss vss smp_in_x smp_top_out_b smp_in_out_b smp_in_out vref vdd vdda vss cdac
xcdac_n top_n vin_n vcm vss vss vss vss vss vss vss vss vss vss smp_in_x smp_top_out_b smp_in_out_b smp_in_out vref vdd vdda vss cdac
cw_smp_in_route smp_in_out_b vss 25f
cw_smp_in_b_route smp_in_out vss 25f
cw_smp_top_route smp_top_out_b vss 25f
cpre_en pre_en_out vss 5f
cpre_en_b pre_en_out_b vss 5f
clat lat_out vss 30f
clat_b lat_out_b vss 30f
cpreamp_p top_p vss 100f
cpreamp_n top_n vss 100f

* VDD ABSENT
* One shifter sees vdda ramp up with vdd held at 0, the other starts at full
* vdda from the wrong state, so the leaker must hold or restore out low.
vvdd_off vdd_off 0 0
vvdda_ramp vdda_ramp 0 pwl(0 0 100n {vdda})
vlogic_off logic_off 0 0
roff_ramp logic_off off_ramp_a 50
roff_wrong logic_off off_wrong_a 50
xbuf_off_ramp off_ramp_x off_ramp_a vdd_off vss sg13g2_buf_1
xbuf_off_wrong off_wrong_x off_wrong_a vdd_off vss sg13g2_buf_1
xoff_ramp off_ramp_x off_ramp_out off_ramp_out_b vdd_off vdda_ramp vss up_shifter
xoff_wrong off_wrong_x off_wrong_out off_wrong_out_b vdd_off vdda vss up_shifter
coff_ramp off_ramp_out vss 30f
coff_ramp_b off_ramp_out_b vss 30f
coff_wrong off_wrong_out vss 30f
coff_wrong_b off_wrong_out_b vss 30f
.ic v(xoff_wrong.core)={vdda} v(xoff_wrong.core_b)=0 v(off_wrong_out)={vdda} v(off_wrong_out_b)=0

.control
set num_threads=1
save v(vdd) v(vdda) xcdac_p.xdrv9.gate_p xcdac_p.xdrv8.gate_n smp_in_x smp_in_out smp_in_out_b smp_top_x smp_top_out smp_top_out_b pre_en_x pre_en_out pre_en_out_b lat_x lat_out lat_out_b off_ramp_out off_ramp_out_b off_wrong_out off_wrong_out_b
tran 20p 130n

meas tran supply_low find v(vdd) at=1n
meas tran supply_high find v(vdda) at=1n
let low_half = supply_low/2
let high_half = supply_high/2
let worst = 0

foreach name smp_in smp_top pre_en lat
  let first = v({$name}_out)
  let second = v({$name}_out_b)
  let input = v({$name}_x)
  let delay = 0
  foreach edge out_rise out_fall out_b_fall out_b_rise
    unlet $edge
  end
  meas tran out_rise trig input val=$&low_half rise=1 targ first val=$&high_half rise=1
  meas tran out_fall trig input val=$&low_half fall=1 targ first val=$&high_half fall=1
  meas tran out_b_fall trig input val=$&low_half rise=1 targ second val=$&high_half fall=1
  meas tran out_b_rise trig input val=$&low_half fall=1 targ second val=$&high_half rise=1
  foreach edge out_rise out_fall out_b_fall out_b_rise
    if $edge > delay
      let delay = $edge
    end
  end
  let delay = delay*1e9
  echo "delay_{$name}_ns = $&delay"
  if delay > worst
    let worst = delay
  end
end
echo "shifter_delay_ns = $&worst"

* BREAK BEFORE MAKE
* input_tg is open once its gate is below 10% of vdda. A driver is on
* once its PMOS gate is 10% of vdd below the rail or its NMOS gate 10% above
* ground. Release is the same with the edges swapped.
let tg_n_low = 0.1*supply_high
let gate_p_on = 0.9*supply_low
let gate_n_on = 0.1*supply_low
meas tran t_tg_n when v(smp_in_out_b)=$&tg_n_low fall=1
meas tran t_drv_p when v(xcdac_p.xdrv9.gate_p)=$&gate_p_on fall=1 td=10n
meas tran t_drv_n when v(xcdac_p.xdrv8.gate_n)=$&gate_n_on rise=1 td=10n
let tg_off = t_tg_n
let drv_on = t_drv_p
if t_drv_n < drv_on
  let drv_on = t_drv_n
end
let drive_gap_ns = (drv_on - tg_off)*1e9
echo "drive_gap_ns = $&drive_gap_ns"

meas tran t_close_n when v(smp_in_out_b)=$&tg_n_low rise=1 td=60n
meas tran t_drv_p_off when v(xcdac_p.xdrv9.gate_p)=$&gate_p_on rise=1 td=60n
meas tran t_drv_n_off when v(xcdac_p.xdrv8.gate_n)=$&gate_n_on fall=1 td=60n
let tg_close = t_close_n
let drv_off = t_drv_p_off
if t_drv_n_off > drv_off
  let drv_off = t_drv_n_off
end
let release_gap_ns = (tg_close - drv_off)*1e9
echo "release_gap_ns = $&release_gap_ns"

meas tran ramp_out find v(off_ramp_out) at=129n
meas tran ramp_out_b find v(off_ramp_out_b) at=129n
meas tran wrong_out find v(off_wrong_out) at=129n
meas tran wrong_out_b find v(off_wrong_out_b) at=129n
let up_absent_out_v = ramp_out
if wrong_out > ramp_out
  let up_absent_out_v = wrong_out
end
let up_absent_out_b_v = ramp_out_b
if wrong_out_b < ramp_out_b
  let up_absent_out_b_v = wrong_out_b
end
echo "up_absent_out_v = $&up_absent_out_v"
echo "up_absent_out_b_v = $&up_absent_out_b_v"
.endc

.end
