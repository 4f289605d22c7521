Echela VGA common-mode loop gain and phase margin
* ---------------------------------------------------------------------------
* cmfb.sp : CMFB loop broken between cm_out and cm_in
* ---------------------------------------------------------------------------
.include ../spice/vga.spice
.include surround.spice

* The loop is opened in the bench alone: vga_amp brings cm_out and cm_in
* out, and vi and ii join them for Tian's two injections.
xdut  inp inn outp outn vcont iref pwr_en fast cm_out cm_in vdd 0 vga_amp
vi    cm_in   cm_out  dc 0 ac 0
ii    0       cm_in   dc 0 ac 0

vsp   sp       0  {vicm}
vsn   sn       0  {vicm}
vpwr  pwr_src  0  {vdd}
rpwr  pwr_src  pwr_en  1k
vfst  fst_src  0  0
rfst  fst_src  fast    1k

.save outp outn cm_in cm_out i(vi) xdut.vocm

.control
op
let out_cm_v  = (v(outp) + v(outn)) / 2
let cm_err_mv = 1000 * (out_cm_v - v(xdut.vocm))
let vpg_v     = v(cm_in)
echo "out_cm_v = $&out_cm_v"
echo "cm_err_mv = $&cm_err_mv"
echo "vpg_v = $&vpg_v"

* Tian's two injections
alter vi acmag = 1
alter ii acmag = 0
ac dec 40 1e3 10e9
set run_v = $curplot
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 1e3 10e9
let tloop = 1/(1/(2*({$run_v}.i(vi)*v(cm_in) - {$run_v}.v(cm_in)*i(vi)) + {$run_v}.v(cm_in) + i(vi)) - 1)
let tmag  = mag(tloop)
let tph   = 180 / pi * cph(tloop)
let dc_loop_db = db(tmag[0])
let dc_real    = real(tloop[0])
echo "dc_loop_db = $&dc_loop_db"

* A negative-feedback loop has a positive real loop gain at DC here. The
* crossing is found by hand, so that a loop of the wrong sign or with no
* crossing prints a negative margin instead of a failed measure.
if tph[0] > 90
  let tph = tph - 360
end
let freq = real(frequency)
let n  = length(tmag)
let k  = 1
let kx = 0
while k < n
  if kx = 0
    if tmag[k] < 1
      if tmag[k-1] >= 1
        let kx = k
      end
    end
  end
  let k = k + 1
end
let ugf_mhz = 0
let pm_deg  = -180
if kx > 0
  let a = ln(tmag[kx-1]) / (ln(tmag[kx-1]) - ln(tmag[kx]))
  let ugf_mhz = freq[kx-1] * (freq[kx] / freq[kx-1])^a / 1e6
  let pm_deg  = 180 + tph[kx-1] + a * (tph[kx] - tph[kx-1])
end
if dc_real < 0
  let pm_deg = -180
end
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
