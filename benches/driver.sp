driver: MSB bottom-plate settling through bp_driver, rising and falling

.include $ROOT/netlist/cdac.spice
.options reltol=1e-5 method=gear

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvss vss 0 0
vvcm vcm_source 0 1.5
rvcm vcm_source vcm 500

* REFERENCE SWITCHES
* As in the converter, each detector has its input on vdd and drives two
* switches. The rising and falling cases take one each, the grounded MSB and
* the on-resistance probe the other pair.
xok_a vdd vdd_ok_a vdd_ok_a_b vdd vdda vss up_shifter
xok_b vdd vdd_ok_b vdd_ok_b_b vdd vdda vss up_shifter

* REFERENCES AND INPUTS
* Each side has its own vref source so that the two transients do not mix.
vvref_rise vref_rise_source 0 1.0
rvref_rise vref_rise_source vref_rise_pin 50
xref_rise vref_rise_pin vref_rise vdd_ok_a vss vref_switch
cw_vref_rise vref_rise vss 30f
vvref_fall vref_fall_source 0 1.0
rvref_fall vref_fall_source vref_fall_pin 50
xref_fall vref_fall_pin vref_fall vdd_ok_a vss vref_switch
cw_vref_fall vref_fall vss 30f
vvin_rise vin_rise_source 0 0
rvin_rise vin_rise_source vin_rise 1k
vvin_fall vin_fall_source 0 1.0
rvin_fall vin_fall_source vin_fall 1k

* PHASES
vsmp_top smp_top_logic 0 pulse(0 {vdd} 40n 1n 1n 200n 400n)
vconvert convert_logic 0 pulse(0 {vdd} 60n 1n 1n 200n 400n)
rsmp_top smp_top_logic smp_top_a 50
rsmp_in convert_logic smp_in_a 50
ren_rise convert_logic en_rise_a 50
ren_fall convert_logic en_fall_a 50
xbuf_smp_top smp_top_x smp_top_a vdd vss sg13g2_buf_1
xbuf_smp_in smp_in_x smp_in_a vdd vss sg13g2_buf_1
xbuf_en_rise en_rise en_rise_a vdd vss sg13g2_buf_4
xbuf_en_fall en_fall en_fall_a vdd vss sg13g2_buf_4
xsmp_top smp_top_x smp_top_spare smp_top vdd vdda vss up_shifter
xsmp_in smp_in_x smp_in_b smp_in vdd vdda vss up_shifter

* CODES
* Rising side: input 0 V, code 1000000000. Falling side: input 1.0 V, code 0111111111.
xhigh high vdd vss sg13g2_tiehi
xlow low vdd vss sg13g2_tielo

* DAC HALVES
xrise top_rise vin_rise vcm high low low low low low low low low low en_rise smp_top smp_in smp_in_b vref_rise vdd vdda vss cdac
xfall top_fall vin_fall vcm low high high high high high high high high high en_fall smp_top smp_in smp_in_b vref_fall vdd vdda vss cdac
cpreamp_rise top_rise vss 100f
cpreamp_fall top_fall vss 100f

* GROUNDED MSB
* The floating top plate halves the load that the MSB driver sees, so a third
* case puts the whole MSB capacitance from the bottom plate to ground.
.subckt grounded_msb vin d en smp_in smp_in_b vref vdd vdda vss
xdriver b9 d en vref vdd vss bp_driver
xswitch vin b9 smp_in vss input_tg
xmsb vss b9 cap_cmim w=2u l=2u m=512
cw_b9 b9 vss 90f
.ends grounded_msb

vvref_ground vref_ground_source 0 1.0
rvref_ground vref_ground_source vref_ground_pin 50
xref_ground vref_ground_pin vref_ground vdd_ok_b vss vref_switch
cw_vref_ground vref_ground vss 30f
ren_ground convert_logic en_ground_a 50
xbuf_en_ground en_ground en_ground_a vdd vss sg13g2_buf_4
xground vin_rise high en_ground smp_in smp_in_b vref_ground vdd vdda vss grounded_msb

* ON-RESISTANCE PROBE
* 1 mA through a switch held at 1.0 V drops a few millivolts across it.
vprobe probe_vref 0 1.0
xref_probe probe_vref probe_rail vdd_ok_b vss vref_switch
iprobe probe_rail vss 1m

.control
set num_threads=1
save v(vdd) en_rise en_fall en_ground xrise.b9 xfall.b9 xground.b9 top_rise top_fall probe_rail
tran 10p 110n

meas tran probe_v find v(probe_rail) at=30n
let ron = (1.0 - probe_v)/1m
echo "vref_switch_ohm = $&ron"

meas tran supply_low find v(vdd) at=1n
let half = supply_low/2
let lsb = 2*1.0/1024
let band = 0.1*lsb
let tau_worst = 0
let settle_worst = 0

foreach side rise fall ground
  foreach name start_time start_v final_v t90 t99 settle_time
    unlet $name
  end
  let plate = v(x{$side}.b9)
  meas tran start_time when v(en_{$side})=$&half rise=1
  meas tran start_v find plate at=$&start_time
  meas tran final_v find plate at=109n
  let step = final_v - start_v
  let level90 = start_v + 0.9*step
  let level99 = start_v + 0.99*step
  meas tran t90 when plate=$&level90 cross=last
  meas tran t99 when plate=$&level99 cross=last
  let error = abs(plate - final_v)
  meas tran settle_time when error=$&band cross=last
  let tau = (t99 - t90)/ln(10)*1e9
  let settle = (settle_time - start_time)*1e9
  echo "driver_tau_{$side}_ns = $&tau"
  echo "driver_settle_{$side}_ns = $&settle"
  if tau > tau_worst
    let tau_worst = tau
  end
  if settle > settle_worst
    let settle_worst = settle
  end
end

echo "driver_tau_ns = $&tau_worst"
echo "driver_settle_ns = $&settle_worst"
.endc

.end
