Echela VGA wake-up under the sequencer
* ---------------------------------------------------------------------------
* wake.sp : en to settled gain and common mode, sequencer in Icarus
* ---------------------------------------------------------------------------
.include ../spice/vga.spice
.include fixture.spice

* timing
* en follows the clock edge at en_edge. The synchroniser takes two edges
* and pwr_en and fast rise at the third, so fast opens nfast edges later.
* nfast must equal N_FAST in vga_seq, and the post script refuses a record
* whose tone peak misses the opening.
.param tclk     = 20n
.param en_edge  = 110n
.param nfast    = 10
.param topen    = {en_edge + (3 + nfast)*tclk}
.param ftone    = 10e6
.param phase    = {90 - 360*ftone*topen}

* 10 MHz, 20 mV differential peak, at its peak when fast opens
vsp   sp  0  sin({vicm}  10m {ftone} 0 0 {phase})
vsn   sn  0  sin({vicm} -10m {ftone} 0 0 {phase})

* bench clock 50 MHz, reset, and en just after an edge
vclk  clk    0  pulse(0 {vdd} 10n 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
vrst  rst_n  0  pwl(0 0 50n 0 50.2n {vdd})
ven   en     0  pwl(0 0 {en_edge + 0.5n} 0 {en_edge + 0.7n} {vdd})

* sequencer
* One threshold on the input bridge, because a bridge that passes through an
* unknown state gives Icarus two posedges for each clock edge. The first
* name in a d_cosim vector is its top bit.
aadc  [en rst_n clk] [den drst dclk] seq_in
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
aseq  [den drst dclk] [dready dfast dpwr] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vga_seq_cosim"]
* The flops are unknown until the first clock edge under reset, and are
* driven low meanwhile so that the macro starts from power-down.
adac  [dpwr dfast dready] [pwr_drv fast_drv ready] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=200p t_fall=200p)

* logic reaches the macro through its wiring
rpwr  pwr_drv   pwr_en  200
rfst  fast_drv  fast    200
rrdy  ready     0       100k

.save inp inn outp outn en pwr_en fast ready xdut.xamp.g_p xdut.xamp.g_n xdut.xamp.vtail

.control
* The post script takes the final gain and common mode from the last three
* 10 MHz periods of this record, 2.7 us after en, which is about seven
* Rb Cc time constants after the fast phase; it is not a separate run.
tran 0.2n 3u 0 0.2n
write wake.raw inp inn outp outn en pwr_en fast ready xdut.xamp.g_p xdut.xamp.g_n xdut.xamp.vtail
.endc
.end
