.. ---------------------------------------------------------------------------
.. headroom.rst : headroom of the stacked devices at the corners
.. ---------------------------------------------------------------------------

==========================
Echela VGA headroom record
==========================

1 Result
========

Every stacked device of the signal path and of the CMFB OTA stays in
saturation at the three corners with the input common mode at 1.2, 1.3 and
1.4 V. The table gives Vds less Vdsat in volts from an operating point of
the whole amplifier (pMOS as magnitudes). Where the three input levels give
one value, it is printed once; otherwise the values are for 1.2 / 1.3 / 1.4 V.
The figures come from ``make headroom``, which runs
``signoff sim signoff/vga.toml headroom --corner CORNER --schematic`` at tt,
ss and ff on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Device
     - tt (1.8 V, 27 C)
     - ss (1.62 V, -40 C)
     - ff (1.98 V, 85 C)
   * - MFP follower (vga_att)
     - 1.296 / 1.208 / 1.120
     - 1.200 / 1.114 / 1.027
     - 1.389 / 1.300 / 1.210
   * - MSP sink (vga_att)
     - 0.306 / 0.393 / 0.479
     - 0.253 / 0.338 / 0.424
     - 0.368 / 0.456 / 0.544
   * - M1 pair (vga_core)
     - 0.107
     - 0.110
     - 0.104
   * - M4 cascode (vga_core)
     - 0.609
     - 0.377
     - 0.866
   * - M3a tail (vga_core)
     - 0.213
     - 0.234
     - 0.187
   * - MP1 load source (vga_load)
     - 0.332
     - 0.426
     - 0.236
   * - MNTAIL OTA tail (vga_cmfb)
     - 0.262
     - 0.022
     - 0.521
   * - MNINS OTA input (vga_cmfb)
     - 0.391
     - 0.354
     - 0.409
   * - output common mode (V)
     - 1.198
     - 0.956
     - 1.449

2 Notes
=======

The M1 pair keeps about 0.1 V at every corner. It had 0.06 V before the
pair was widened to 200/0.15, which is what made its gain sensitive to the
gate common mode at wake-up. The thinnest device is the CMFB
OTA's tail at ss (about 0.02 V), because the output common mode there is
0.96 V and the input pair's gate-source voltage is largest when cold. The
CMFB still holds the output common mode at ss, but this margin is the first
to watch at the crossings. The operating point holds no signal, so the
output swing of the 12 dB tones is not included.
