Echela VGA differential offset after wake-up
* ---------------------------------------------------------------------------
* wake_offset.sp : decay of the output offset left at ready
* ---------------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.spice

* timing, as in the wake bench
.param tclk      = 20n
.param en_edge   = 110n
.param nfast     = 10
.param topen     = {en_edge + (3 + nfast)*tclk}
.param ftone     = 10e6
.param phase     = {90 - 360*ftone*topen}

* 10 MHz tone at its peak when fast opens; tone_peak=0 gives a quiet input
.param tone_peak = 20m
vsp   sp  0  sin({vicm}  {tone_peak/2} {ftone} 0 0 {phase})
vsn   sn  0  sin({vicm} {-tone_peak/2} {ftone} 0 0 {phase})

* bench clock 50 MHz, reset, and en just after an edge
vclk  clk    0  pulse(0 {vdd} 10n 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
vrst  rst_n  0  pwl(0 0 50n 0 50.2n {vdd})
ven   en     0  pwl(0 0 {en_edge + 0.5n} 0 {en_edge + 0.7n} {vdd})

* sequencer in Icarus, wired as in the wake bench
aadc  [en rst_n clk] [den drst dclk] seq_in
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
aseq  [den drst dclk] [dready dfast dpwr] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vga_seq_cosim"]
adac  [dpwr dfast dready] [pwr_drv fast_drv ready] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=200p t_fall=200p)
rpwr  pwr_drv   pwr_en  200
rfst  fast_drv  fast    200
rrdy  ready     0       100k

.save outp outn en ready

.control
tran 0.2n 4u 0 0.2n
linearize
let difference = v(outp) - v(outn)
let dt = time[1] - time[0]
let last = length(time) - 1

* edges
let half = vecmax(v(en)) / 2
meas tran en_time when v(en) = half rise = 1
meas tran ready_time when v(ready) = half rise = 1

* Each offset is the mean of outp - outn over one whole 10 MHz period, so
* the tone that remains adds nothing to it. Windows slide by 10 ns.
let period = floor(100n / dt + 0.5)
let slide = floor(10n / dt + 0.5)
let centre = floor(ready_time / dt + 0.5)
let lo = centre - period / 2
let offset_ready_mv = mean(difference[lo, lo + period - 1]) * 1e3
echo "offset_ready_mv = $&offset_ready_mv"
let lo = last - 3 * period + 1
let offset_final_mv = mean(difference[lo, last]) * 1e3
echo "offset_final_mv = $&offset_final_mv"

* last fall through 10 mV, and a least-squares line through ln|offset|
* from ready until the offset is under 1 mV
let previous_mv = abs(offset_ready_mv)
let previous_time = 0
let below_time = -1
let points = 0
let sum_t = 0
let sum_y = 0
let sum_tt = 0
let sum_ty = 0
let fitting = 1
while centre + period / 2 <= last
  let lo = centre - period / 2
  let window_mv = abs(mean(difference[lo, lo + period - 1])) * 1e3
  let window_time = time[centre] - ready_time
  if window_mv >= 10
    let below_time = -1
  end
  if previous_mv >= 10 & window_mv < 10
    let below_time = previous_time + (previous_mv - 10) / (previous_mv - window_mv) * (window_time - previous_time)
  end
  if window_mv < 1
    let fitting = 0
  end
  if fitting = 1
    let points = points + 1
    let sum_t = sum_t + window_time
    let sum_y = sum_y + ln(window_mv)
    let sum_tt = sum_tt + window_time * window_time
    let sum_ty = sum_ty + window_time * ln(window_mv)
    let fit_end_us = window_time * 1e6
  end
  let previous_mv = window_mv
  let previous_time = window_time
  let centre = centre + slide
end

* A quiet record stays under 10 mV, so no decay is fitted to it. A record
* that starts above 10 mV and ends before the fall voids the run.
if abs(offset_ready_mv) >= 10 & below_time < 0
  echo "Error: the offset is still over 10 mV where the record ends"
end
if abs(offset_ready_mv) >= 10 & points <= 10
  echo "Error: too few windows over 1 mV to fit the decay"
end
if below_time > 0
  let below_10mv_us = below_time * 1e6
  echo "below_10mv_us = $&below_10mv_us"
end
if points > 10
  let slope = (points * sum_ty - sum_t * sum_y) / (points * sum_tt - sum_t * sum_t)
  let decay_us = -1e6 / slope
  echo "decay_us = $&decay_us"
  echo "fit_end_us = $&fit_end_us"
end
.endc
.end
