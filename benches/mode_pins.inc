* static mode, 0 lp, 1 bp, 2 hp, 3 bs, 4 ap
.param mode_bit2={floor(mode/4)-2*floor(mode/8)}
.param mode_bit1={floor(mode/2)-2*floor(mode/4)}
.param mode_bit0={mode-2*floor(mode/2)}
emode2 m2_drive 0 vdd 0 {mode_bit2}
emode1 m1_drive 0 vdd 0 {mode_bit1}
emode0 m0_drive 0 vdd 0 {mode_bit0}
