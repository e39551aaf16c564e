* rolsar power-up with vdda 1 ms ahead of vdd: reference and input currents while vdd is absent

.include $ROOT/netlist/cdac.spice
.include $ROOT/netlist/comparator_core.spice
.include $ROOT/netlist/sar_buffers.spice
.include $ROOT/netlist/rolsar_analog.spice

.param t_vdd=1m

* SUPPLIES
* vdda, vref and vcm are up from the operating point on, vdd rises 1 ms later.
vvdda vdda 0 {vdda}
vvdd vdd 0 pwl(0 0 {t_vdd} 0 {t_vdd+10u} {vdd})

* REFERENCES AND INPUTS
vvref vref_source 0 1.0
rvref vref_source vref 50
vvcm vcm_source 0 1.5
rvcm vcm_source vcm 500
vvinp vinp_source 0 0.5
rvinp vinp_source vinp 1k
vvinn vinn_source 0 0.5
rvinn vinn_source vinn 1k
ibias 0 ibias 10u
ribias ibias 0 10meg

* LOGIC
* sar_ctrl has no supply yet, so every output it drives is low.
vlogic logic 0 0
rlogic logic logic_in 50
xbuf logic_in logic_in logic_in logic_in logic_in logic_in logic_in logic_in logic_in logic_in logic_in logic_in
+ logic_in logic_in smp_top_n smp_in_n pre_en lat dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd 0 sar_buffers

* CONVERTER
xana vinp vinn vref vcm ibias smp_top_n smp_in_n pre_en lat dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec_p dec_n vdd vdda 0 rolsar_analog
xload_p load_p dec_p vdd 0 sg13g2_inv_1
xload_n load_n dec_n vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.tran 1u 1.2m 0 5u

* The window ends before vdd starts to rise.
.meas tran vref_absent_ua max par('-1e6*i(vvref)') from=100u to=950u
.meas tran input_absent_ua max par('1e6*abs(i(vvinp))') from=100u to=950u
.meas tran vdd_absent_v max v(vdd) from=100u to=950u

.end
