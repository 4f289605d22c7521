Echela VGA small-signal gain over vcont and bandwidth
* ---------------------------------------------------------------------------
* ac.sp : gain range and bandwidth
* ---------------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.spice

vsp   sp       0  dc {vicm} ac 0.5
vsn   sn       0  dc {vicm} ac 0.5 180
vpwr  pwr_src  0  {enable*vdd}
rpwr  pwr_src  pwr_en  1k
vfst  fst_src  0  {fastlevel*vdd}
rfst  fst_src  fast    1k

.save dout din outp outn inp inn

.control
* vcont steps of 0.1 V; the source clips at vdd, so the last step is exactly vdd
set lowest = 1000
set highest = -1000
foreach step 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0
  alterparam vcv = $step
  reset
  ac lin 1 10e6 10e6
  let gain = vdb(dout) - vdb(din)
  if gain < $lowest
    set lowest = "$&gain"
  end
  if gain > $highest
    set highest = "$&gain"
  end
end
echo "gain_max_db = $highest"
echo "gain_min_db = $lowest"

* bandwidth at maximum gain
alterparam vcv = 0
reset
ac dec 50 1e6 5e9
let gain = vdb(dout) - vdb(din)
meas ac gain_10m find gain at=10e6
let edge = gain_10m - 3
meas ac bw when gain=edge fall=1
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"

* input common mode to output common mode, closed loop, vcont 0
alter vsn acphase = 0
ac dec 50 1e6 5e9
let cm_gain = db((v(outp) + v(outn)) / (v(inp) + v(inn)))
meas ac cm_peak_db max cm_gain
* the peak's frequency as the geometric mean of its 0.01 dB edges
let cm_near = cm_peak_db - 0.01
meas ac cm_edge_lo when cm_gain = cm_near rise = 1
meas ac cm_edge_hi when cm_gain = cm_near fall = 1
let cm_peak_mhz = sqrt(cm_edge_lo * cm_edge_hi) / 1e6
echo "cm_peak_mhz = $&cm_peak_mhz"
.endc
.end
