* tulvga cells
.include "$ROOT/ip/fixed_gain_stage.spice"
.include "$ROOT/ip/vga_stage.spice"
.include "$ROOT/ip/cmfb_amp.spice"
.include "$ROOT/ip/offset_dac.spice"
.include "$ROOT/ip/strongarm_comparator.spice"
.include "$ROOT/ip/tulvga.spice"
