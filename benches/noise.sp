Echela VGA input-referred noise at maximum gain and at 12 dB
* ---------------------------------------------------------------------------
* noise.sp : input noise density and integrated input noise
* ---------------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.spice

* KLU gives wrong .noise results in this ngspice
.options sparse

* one differential source, so that .noise refers the noise to it
vcm    cm       0   {vicm}
vdrv   drv      cm  dc 0 ac 1
esp    sp       cm  drv  cm   0.5
esn    sn       cm  drv  cm  -0.5
vpwr   pwr_src  0   {enable*vdd}
rpwr   pwr_src  pwr_en  1k
vfst   fst_src  0   {fastlevel*vdd}
rfst   fst_src  fast    1k

* lone poly resistor on a noiseless current, for its noise against 4kTR
xrpoly rp       0   0  sky130_fd_pr__res_high_po W=1.41 L=6
irpoly 0        rp  dc 100u ac 1
btemp  kelvin   0   v = temper + 273.15

* No .save line, because with one ngspice runs no noise analysis at all.

.control
* poly resistor
op
let rpoly = v(rp) / 100u
let absolute = v(kelvin)
let supply = v(vdd_bus)
set rpoly_text = "$&rpoly"
set kelvin_text = "$&absolute"
set high = "$&supply"
noise v(rp) irpoly lin 1 1e6 1e6
let thermal = 4 * boltz * $kelvin_text * $rpoly_text
let rpoly_noise_ratio = onoise_spectrum * onoise_spectrum / thermal
echo "rpoly_ohm = $rpoly_text"
echo "rpoly_noise_ratio = $&rpoly_noise_ratio"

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

* the 100 ohm source's own density, for the noise figure
let source = sqrt(4 * boltz * $kelvin_text * 100)
set source_text = "$&source"

set appendwrite
set labels = ( max g12 )
set levels = ( 0 $vcont_12db )
set index = 1
repeat 2
  set label = $labels[$index]
  alter vvc dc = $levels[$index]

  * gain at 10 MHz, and from the source to the outputs at 100 MHz
  ac lin 1 10e6 10e6
  let gain = vdb(dout) - vdb(din)
  echo "gain_db_$label = $&gain"
  ac lin 1 100e6 100e6
  let transfer = mag(v(outp) - v(outn))
  set transfer_text = "$&transfer"

  * density at 100 MHz, referred to the source
  noise v(outp, outn) vdrv lin 1 100e6 100e6
  let input_nv = inoise_spectrum * 1e9
  let by_gain = onoise_spectrum / $transfer_text / inoise_spectrum
  let figure_db = 20 * log10(inoise_spectrum / $source_text)
  echo "noise_nv_$label = $&input_nv"
  echo "noise_check_$label = $&by_gain"
  echo "nf_db_$label = $&figure_db"

  * integrated from 10 to 500 MHz
  noise v(outp, outn) vdrv dec 20 10e6 500e6
  let total_uv = inoise_total * 1e6
  echo "noise_uv_$label = $&total_uv"

  * spectrum for the datasheet
  noise v(outp, outn) vdrv dec 20 1e6 2e9
  setplot previous
  let inoise_$label = inoise_spectrum
  write noise.raw inoise_$label
  let following = $index + 1
  set index = "$&following"
end
.endc
.end
