# Echela VGA

Echela is a linearised variable-gain amplifier hard macro on SKY130 for the
linear receive path of a burst-mode PON receiver, between the TIA and the
ADC. A source-follower attenuator with a triode shunt sets the gain from the
vcont pin, an AC-coupled nMOS cascode pair supplies it, and a squaring pair
injects the input's second-order product into the tail gate through a MIM
capacitor to cancel third-order intermodulation. The macro powers down
between bursts and is woken by a SystemVerilog sequencer.

```
             vcont ───────────────┐
 inp ─┐   ┌──────────┐  a_p  ┌────┴───┐ g_p ┌─────────────┐ outp ┌──────────┐
      ├──▶│ vga_att  │──────▶│ vga_cc │────▶│  vga_core   │─────▶│ vga_load │◀── vpg
 inn ─┘   │ SF+shunt │  a_n  │ Cc, Rb │ g_n │ M1 M2 pair  │ outn │ RL, pMOS │     │
          └──────────┘       └────────┘──┐  │ M4 M5 casc. │─────▶└──────────┘     │
                                         │  │ M3 tail     │◀── vtail ──┐   ┌──────┴───┐
                                         └─▶│ M12 M13 sq. │── sq ──┐   │   │ vga_cmfb │◀─ outp outn
                                            └─────────────┘     ┌──┴───┴─┐ │ R sense, │◀─ vocm
                                                                │vga_inj │ │ OTA      │
                                                                │R1 Cinj │ └──────────┘
                                                                │Rbt     │
 iref ─▶ vga_bias ─▶ vbn vbg vcas vtail_dc vocm vbo, fast_b     └────────┘
 en ───▶ vga_seq ──▶ pwr_en fast ready
```

## 1 Results

The table below gives each figure over the three sign-off corners (tt 1.8 V
27 C, ss 1.62 V -40 C with passives high, ff 1.98 V 85 C with passives low)
from `signoff run signoff/vga.toml`, with every leaf simulated from its
schematic. The core is not drawn yet, so rows that the specification sets on
the extracted core are judged on the schematic for now. The last two rows
are the project's own and tie ready to the analog settling.

| Figure | Limit | Worst | Unit | Where | Range over runs | Status |
|---|---|---|---|---|---|---|
| Gain span, tt | at least 20 | 31.573 | dB | tt | 31.573 | met, schematic |
| Gain span | at least 20 | 28.625 | dB | ss | 28.625 to 32.206 | met, schematic |
| Maximum gain | at least 15 | 15.19 | dB | ff | 15.19 to 21.153 | met, schematic |
| Minimum gain | at most -5 | -7.4578 | dB | ss | -16.984 to -7.4578 | met, schematic |
| Bandwidth at maximum gain | at least 300 | 436.53 | MHz | ss | 436.53 to 558.58 | met, schematic |
| IIP3 at 12 dB gain | at least 250 | 612.91 | mV | ff | 612.91 to 1734.3 | met, schematic |
| IIP3, 10 mismatch samples | at least 250 | 1323.5 | mV | tt sample 3 | 1323.5 to 1828.6 | met, schematic |
| Cancellation | at least 6 | 7.6777 | dB | tt | 7.6777 | met, schematic |
| Power | at most 9 | 6.6129 | mW | tt | 6.6129 | met, schematic |
| Power-down current | at most 5 | 0.17212 | uA | ff | 0.17212 | met, schematic |
| Wake-up | at most 500 | 329.37 | ns | ss | 238.13 to 329.37 | met, schematic |
| Cancellation, every corner (stretch) | at least 10 | -4.397 | dB | ss | -4.397 to 7.6777 | missed, schematic (stretch, gates nothing) |
| ready after settling | at least 0 | 131.32 | ns | ss | 131.32 to 222.56 | met, schematic |
| en to ready | at most 500 | 460.69 | ns | tt | 460.69 | met, schematic |

The rows still open are listed in `signoff/pending`: the CMFB stability
bench, the Verilog-A model and its agreement row, and the sequencer's bench,
reset test and flow. The sign-off verdict of this state is `SIGNOFF OPEN`.

## 2 Use

The project needs the sign-off tool `signoff`, which is installed on the
design machines and is not part of this repository. Its last line decides:
only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every
failure stands on the pending list in `signoff/pending`.

Set-up and the main job (typical-corner figures of every bench, schematic):

```
make all
make typical
```

Tests (measurement code, then `signoff run` on each configuration in `signoff/`):

```
make check
```

Design-time runs that CI does not make: `make blocks` runs the block
benches (each leaf with stand-ins for its neighbours) at tt, ss and ff, and
`make headroom` prints Vds less Vdsat of every stacked device at the three
corners, recorded in `doc/headroom.rst`. `make sheets` redraws the five
table-drawn schematics from `xschem/draw/`.

`.ci/run` installs the Python packages of `requirements.txt` in a virtual
environment under `build/` and runs `make check`. ngspice 45 with d_cosim and
Icarus, xschem, Icarus Verilog, Yosys and `signoff` must be on the machine.
SciPy is not used by the measurement code, so it is not installed.

## 3 Repository

| Folder      | Contents                                                                 |
|-------------|--------------------------------------------------------------------------|
| `xschem/`   | the seven leaves; five are drawn from device tables in `xschem/draw/`     |
| `spice/`    | `vga.spice`, the level above (`vga_amp` with the CMFB loop open, `vga`)  |
| `rtl/`      | `vga_seq.sv`, the wake-up sequencer, and its d_cosim wrapper             |
| `benches/`  | ngspice decks of the whole amplifier, and block benches in `blocks/`     |
| `echela/`   | measurement code: raw reader, two-tone intercept, settling, iip3 bench   |
| `tests/`    | pytest tests of the measurement code, with their inputs in `cases/`      |
| `signoff/`  | sign-off configuration, the locked limits and the pending list           |
| `doc/`      | design review, design failures and run records                           |
