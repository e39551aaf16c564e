dac_units: kit multiplier against repeated cap_cmim units, and switch on-resistance

.subckt units16 a b
xunit0 a b cap_cmim w=2u l=2u
xunit1 a b cap_cmim w=2u l=2u
xunit2 a b cap_cmim w=2u l=2u
xunit3 a b cap_cmim w=2u l=2u
xunit4 a b cap_cmim w=2u l=2u
xunit5 a b cap_cmim w=2u l=2u
xunit6 a b cap_cmim w=2u l=2u
xunit7 a b cap_cmim w=2u l=2u
xunit8 a b cap_cmim w=2u l=2u
xunit9 a b cap_cmim w=2u l=2u
xunit10 a b cap_cmim w=2u l=2u
xunit11 a b cap_cmim w=2u l=2u
xunit12 a b cap_cmim w=2u l=2u
xunit13 a b cap_cmim w=2u l=2u
xunit14 a b cap_cmim w=2u l=2u
xunit15 a b cap_cmim w=2u l=2u
.ends units16

* CAPACITANCE, M AGAINST REPEATED UNITS
vunit unit_node 0 dc 0 ac 1
xunit unit_node 0 cap_cmim w=2u l=2u

vbit4_m bit4_m 0 dc 0 ac 1
xbit4_m bit4_m 0 cap_cmim w=2u l=2u m=16
vbit4_rep bit4_rep 0 dc 0 ac 1
xbit4_rep bit4_rep 0 units16

vmsb_m msb_m 0 dc 0 ac 1
xmsb_m msb_m 0 cap_cmim w=2u l=2u m=512
vmsb_rep msb_rep 0 dc 0 ac 1
xgroup0 msb_rep 0 units16
xgroup1 msb_rep 0 units16
xgroup2 msb_rep 0 units16
xgroup3 msb_rep 0 units16
xgroup4 msb_rep 0 units16
xgroup5 msb_rep 0 units16
xgroup6 msb_rep 0 units16
xgroup7 msb_rep 0 units16
xgroup8 msb_rep 0 units16
xgroup9 msb_rep 0 units16
xgroup10 msb_rep 0 units16
xgroup11 msb_rep 0 units16
xgroup12 msb_rep 0 units16
xgroup13 msb_rep 0 units16
xgroup14 msb_rep 0 units16
xgroup15 msb_rep 0 units16
xgroup16 msb_rep 0 units16
xgroup17 msb_rep 0 units16
xgroup18 msb_rep 0 units16
xgroup19 msb_rep 0 units16
xgroup20 msb_rep 0 units16
xgroup21 msb_rep 0 units16
xgroup22 msb_rep 0 units16
xgroup23 msb_rep 0 units16
xgroup24 msb_rep 0 units16
xgroup25 msb_rep 0 units16
xgroup26 msb_rep 0 units16
xgroup27 msb_rep 0 units16
xgroup28 msb_rep 0 units16
xgroup29 msb_rep 0 units16
xgroup30 msb_rep 0 units16
xgroup31 msb_rep 0 units16

* SWITCH GATES
xhigh high vdd vss sg13g2_tiehi
xgate high switch_on switch_on_b vdd vdda vss up_shifter

* INPUT_TG ON-RESISTANCE
* A small current is forced through the closed gate and the input is swept over 0 to 1 V.
vtg_in tg_source 0 0
rtg_in tg_source tg_a 1k
itg 0 tg_b 20u
xtg tg_a tg_b switch_on vss input_tg

* TOP_SWITCH ON-RESISTANCE
vcm_source vcm_source 0 1.5
rvcm vcm_source vcm 500
isw 0 top 20u
xsw top vcm switch_on vss top_switch

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vvss vss 0 0

.control
set num_threads=1

ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c_unit = abs(imag(i(vunit)))/omega
let c_bit4_m = abs(imag(i(vbit4_m)))/omega
let c_bit4_rep = abs(imag(i(vbit4_rep)))/omega
let c_msb_m = abs(imag(i(vmsb_m)))/omega
let c_msb_rep = abs(imag(i(vmsb_rep)))/omega
let unit_cap_ff = c_unit*1e15
let unit_m_error_pct = 100*abs(c_bit4_m - c_bit4_rep)/c_bit4_rep
let msb_m_error_pct = 100*abs(c_msb_m - c_msb_rep)/c_msb_rep
let msb_cap_pf = c_msb_m*1e12
echo "unit_cap_ff = $&unit_cap_ff"
echo "msb_cap_pf = $&msb_cap_pf"
echo "unit_m_error_pct = $&unit_m_error_pct"
echo "msb_m_error_pct = $&msb_m_error_pct"

dc vtg_in -0.02 0.98 0.02
let ron_tg = (v(tg_b) - v(tg_a))/20u
let tg_ron_max_ohm = vecmax(ron_tg)
echo "tg_ron_max_ohm = $&tg_ron_max_ohm"

op
let top_switch_ron_ohm = (v(top) - v(vcm))/20u
echo "top_switch_ron_ohm = $&top_switch_ron_ohm"
.endc

.end
