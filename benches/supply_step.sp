Echela VGA output common mode under a supply step
* ---------------------------------------------------------------------------
* supply_step.sp : output common mode against a 50 mV supply step
* ---------------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.spice

* quiet input, enabled, vcont 0
vsp   sp       0  dc {vicm}
vsn   sn       0  dc {vicm}
vpwr  pwr_src  0  {enable*vdd}
rpwr  pwr_src  pwr_en  1k
vfst  fst_src  0  {fastlevel*vdd}
rfst  fst_src  fast    1k

.save vdd outp outn

.control
* The supply is stepped up by 50 mV at 0.2 us and back at 1.2 us, each with
* a 1 ns edge. The fixture's supply is a plain DC source, so its level is
* read from an operating point and the steps are laid over it with alter.
op
let base = v(vdd)
let high = base + 0.05
alter vsup pwl = [ 0 $&base 200n $&base 201n $&high 1200n $&high 1201n $&base ]

tran 0.1n 2.2u 0 0.1n
let cm = (v(outp) + v(outn)) / 2

* levels before, between and after the steps
meas tran vdd_low_v avg v(vdd) from=100n to=200n
meas tran vdd_high_v avg v(vdd) from=1100n to=1200n
meas tran cm_low_v avg cm from=100n to=200n
meas tran cm_high_v avg cm from=1100n to=1200n
meas tran cm_back_v avg cm from=2100n to=2200n
let supply_step_mv = (vdd_high_v - vdd_low_v) * 1e3
let cm_rise_mv = (cm_high_v - cm_low_v) * 1e3
let cm_fall_mv = (cm_high_v - cm_back_v) * 1e3
let cm_per_supply = cm_rise_mv / supply_step_mv
echo "supply_step_mv = $&supply_step_mv"
echo "cm_rise_mv = $&cm_rise_mv"
echo "cm_fall_mv = $&cm_fall_mv"
echo "cm_per_supply = $&cm_per_supply"

* last exit from a 5 mV band about the new level, from the start of each edge
let rise_error = abs(cm - cm_high_v)
let fall_error = abs(cm - cm_back_v)
meas tran rise_exit when rise_error = 5m cross = last from=200n to=1200n
meas tran fall_exit when fall_error = 5m cross = last from=1200n to=2200n
let cm_rise_settle_ns = (rise_exit - 200n) * 1e9
let cm_fall_settle_ns = (fall_exit - 1200n) * 1e9
echo "cm_rise_settle_ns = $&cm_rise_settle_ns"
echo "cm_fall_settle_ns = $&cm_fall_settle_ns"
.endc
.end
