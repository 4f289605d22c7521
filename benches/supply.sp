Echela VGA supply power and power-down current
* ---------------------------------------------------------------------------
* supply.sp : enabled power at maximum gain, power-down current
* ---------------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.spice

vsp   sp       0  {vicm}
vsn   sn       0  {vicm}
vpwr  pwr_src  0  {enable*vdd}
rpwr  pwr_src  pwr_en  1k
vfst  fst_src  0  {fastlevel*vdd}
rfst  fst_src  fast    1k

.save i(vmeter) vdd

.control
* enabled, vcont 0
alterparam enable = 1
reset
tran 1n 300n
meas tran supply_enabled avg i(vmeter) from=200n to=300n
meas tran vdd_level avg v(vdd) from=200n to=300n
let power_mw = supply_enabled * vdd_level * 1e3
echo "power_mw = $&power_mw"

* Power-down leakage is taken after 2 us, because an operating point can
* converge on a floating node that a transient would leave elsewhere.
alterparam enable = 0
reset
tran 5n 2u
meas tran supply_down avg i(vmeter) from=1.5u to=2u
let ipd_ua = supply_down * 1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
