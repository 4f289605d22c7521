Echela VGA gain law, frequency response and common-mode transfer
* ---------------------------------------------------------------------------
* curves.sp : small-signal curves for the datasheet
* ---------------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.spice

vsp   sp       0  dc {vicm} ac 0.5
vsn   sn       0  dc {vicm} ac 0.5 180
vpwr  pwr_src  0  {enable*vdd}
rpwr  pwr_src  pwr_en  1k
vfst  fst_src  0  {fastlevel*vdd}
rfst  fst_src  fast    1k

.save dout din outp outn inp inn vdd_bus

.control
op
let supply = v(vdd_bus)
set high = "$&supply"
set appendwrite

* gain at 10 MHz against vcont, 0 to vdd
setplot new
set lawplot = $curplot
compose vcont_law lin = 73 start = 0 stop = $high
let gain_law = vcont_law * 0
let point = 0
repeat 73
  setplot $lawplot
  let level = vcont_law[point]
  set level_text = "$&level"
  alter vvc dc = $level_text
  ac lin 1 10e6 10e6
  let gain = vdb(dout) - vdb(din)
  set gain_text = "$&gain"
  setplot $lawplot
  let gain_law[point] = $gain_text
  let point = point + 1
end
setplot $lawplot
setscale vcont_law
write curves.raw gain_law
let gain_top = gain_law[0]
let gain_bottom = gain_law[72]
echo "gain_top_db = $&gain_top"
echo "gain_bottom_db = $&gain_bottom"

* vcont for 12 dB of 10 MHz gain, by bisection on the source
set low = 0
repeat 16
  let middle = ($low + $high) / 2
  set mid = "$&middle"
  alter vvc dc = $mid
  ac lin 1 10e6 10e6
  let gain = vdb(dout) - vdb(din)
  if gain > 12
    set low = $mid
  else
    set high = $mid
  end
end
let middle = ($low + $high) / 2
set vcont_12db = "$&middle"
echo "vcont_12db_v = $vcont_12db"

* frequency response at maximum gain and at 12 dB
alter vvc dc = 0
ac dec 50 1e6 5e9
let response_max = vdb(dout) - vdb(din)
write curves.raw response_max
alter vvc dc = $vcont_12db
ac dec 50 1e6 5e9
let response_g12 = vdb(dout) - vdb(din)
write curves.raw response_g12

* input to output common mode at maximum gain
alter vvc dc = 0
alter vsn acphase = 0
ac dec 50 1e6 5e9
let common_mode = db((v(outp) + v(outn)) / (v(inp) + v(inn)))
meas ac cm_peak_db max common_mode
write curves.raw common_mode
.endc
.end
