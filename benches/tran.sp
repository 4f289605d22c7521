Echela VGA transient gain span over vcont
* ---------------------------------------------------------------------------
* tran.sp : transient gain at vcont 0 and at vdd
* ---------------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.spice

* 10 MHz, 20 mV differential peak
vsp   sp       0  sin({vicm} 10m 10e6)
vsn   sn       0  sin({vicm} -10m 10e6)
vpwr  pwr_src  0  {enable*vdd}
rpwr  pwr_src  pwr_en  1k
vfst  fst_src  0  {fastlevel*vdd}
rfst  fst_src  fast    1k

.save dout din

.control
alterparam vcv = 0
reset
tran 0.2n 600n 0 0.2n
meas tran out_max pp v(dout) from=400n to=600n
meas tran in_max pp v(din) from=400n to=600n
let gain_top = db(out_max / in_max)
set top = "$&gain_top"

* the source clips at vdd
alterparam vcv = 2.0
reset
tran 0.2n 600n 0 0.2n
meas tran out_min pp v(dout) from=400n to=600n
meas tran in_min pp v(din) from=400n to=600n
let gain_bottom = db(out_min / in_min)

* each tran is its own plot, so the first gain comes back as text
let gain_span_db = $top - gain_bottom
echo "gain_top_db = $top"
echo "gain_bottom_db = $&gain_bottom"
echo "gain_span_db = $&gain_span_db"
.endc
.end
