.subckt cdac top vin vcm d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en smp_top smp_in smp_in_b vref vdd vdda vss

* ARRAY
xarray top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd cap_array

* BOTTOM-PLATE DRIVERS
* Enabled only once input_tg is open (break before make).
xen en smp_in smp_in_b en_drv vdd vss drive_enable
xdrv9 b9 d9 en_drv vref vdd vss bp_driver
xdrv8 b8 d8 en_drv vref vdd vss bp_driver
xdrv7 b7 d7 en_drv vref vdd vss bp_driver_small
xdrv6 b6 d6 en_drv vref vdd vss bp_driver_small
xdrv5 b5 d5 en_drv vref vdd vss bp_driver_small
xdrv4 b4 d4 en_drv vref vdd vss bp_driver_small
xdrv3 b3 d3 en_drv vref vdd vss bp_driver_small
xdrv2 b2 d2 en_drv vref vdd vss bp_driver_small
xdrv1 b1 d1 en_drv vref vdd vss bp_driver_small
xdrv0 b0 d0 en_drv vref vdd vss bp_driver_small
xdrvd bd vss en_drv vref vdd vss bp_driver_small

* INPUT SAMPLING
xtg9 vin b9 smp_in vss input_tg
xtg8 vin b8 smp_in vss input_tg
xtg7 vin b7 smp_in vss input_tg
xtg6 vin b6 smp_in vss input_tg
xtg5 vin b5 smp_in vss input_tg
xtg4 vin b4 smp_in vss input_tg
xtg3 vin b3 smp_in vss input_tg
xtg2 vin b2 smp_in vss input_tg
xtg1 vin b1 smp_in vss input_tg
xtg0 vin b0 smp_in vss input_tg
xtgd vin bd smp_in vss input_tg

* TOP-PLATE SWITCH
xtop top vcm smp_top vss top_switch

* WIRE LOADS
cw_vin vin vss 20f
cw_vref vref vss 30f
cw_en en_drv vss 15f
cw_smp_in smp_in vss 15f
cw_smp_in_b smp_in_b vss 15f

.ends cdac
