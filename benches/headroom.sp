Echela VGA headroom of the stacked devices
* ---------------------------------------------------------------------------
* headroom.sp : Vds less Vdsat of each stacked device, input CM swept
* ---------------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.spice

vsp   sp       0  {vicm}
vsn   sn       0  {vicm}
vpwr  pwr_src  0  {enable*vdd}
rpwr  pwr_src  pwr_en  1k
vfst  fst_src  0  {fastlevel*vdd}
rfst  fst_src  fast    1k

.save outp outn

.control
* Device parameters are read by instance name, so this runs on schematics only.
* Each figure is Vds less Vdsat in volts, pMOS as magnitudes.

* attenuator, over the input common mode
foreach tenth 2 3 4
  alterparam vicm = 1.$tenth
  reset
  op
  let follower = @m.xdut.xamp.xatt.xmfp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xatt.xmfp.msky130_fd_pr__nfet_01v8[vdsat]
  let sink     = @m.xdut.xamp.xatt.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xatt.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
  echo "follower_v_cm1p$tenth = $&follower"
  echo "sink_v_cm1p$tenth = $&sink"
end

* shunt sink near the 12 dB point, where the shunt halves carry its current
foreach tenth 2 3 4
  alterparam vicm = 1.$tenth
  alterparam vcv = 1.26
  reset
  op
  let midsink = @m.xdut.xamp.xatt.xmsm.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xatt.xmsm.msky130_fd_pr__nfet_01v8[vdsat]
  echo "midsink_v_cm1p$tenth = $&midsink"
end
alterparam vcv = 0

* core, load and CMFB, behind the coupling capacitors
alterparam vicm = 1.3
reset
op
let pair     = @m.xdut.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let cascode  = @m.xdut.xamp.xcore.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let tail     = @m.xdut.xamp.xcore.xm3a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xcore.xm3a.msky130_fd_pr__nfet_01v8[vdsat]
let source   = abs(@m.xdut.xamp.xload.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xload.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let otatail  = @m.xdut.xamp.xcmfb.xmntail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xcmfb.xmntail.msky130_fd_pr__nfet_01v8[vdsat]
let otainput = @m.xdut.xamp.xcmfb.xmnins.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xcmfb.xmnins.msky130_fd_pr__nfet_01v8[vdsat]
let outcm    = (v(outp) + v(outn)) / 2
echo "pair_v = $&pair"
echo "cascode_v = $&cascode"
echo "tail_v = $&tail"
echo "source_v = $&source"
echo "otatail_v = $&otatail"
echo "otainput_v = $&otainput"
echo "outcm_v = $&outcm"
.endc
.end
