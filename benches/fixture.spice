* ---------------------------------------------------------------------------
* fixture.spice : the macro in its bench surroundings
* ---------------------------------------------------------------------------
.include surround.spice

xdut      inp inn outp outn vcont iref pwr_en fast vdd 0 vga
