* tulvga common-mode feedback amplifier
.subckt cmfb_amp sense ref ctrl ib vdd vss

* tail, mirrored from the stage's bias output
xmd ib ib vss vss sg13_lv_nmos w=8u l=2u ng=2
xmt tail ib vss vss sg13_lv_nmos w=4u l=2u ng=1          ; half the diode, 4 to 7 uA, for the loop gain

* input pair, ref on the diode side
* A high output common mode pulls ctrl down, which turns the stage's PMOS
* translator and so its controlled sinks further on.
xmir dm ref tail vss sg13_lv_nmos w=8u l=0.5u ng=2       ; weak inversion, so the pair stays saturated at 1.08 V
xmis ctrl sense tail vss sg13_lv_nmos w=8u l=0.5u ng=2

* mirror load
xmld dm dm vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2         ; low Vsg for the pair, short L for the mirror pole
xmlo ctrl dm vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2

* compensation
* Half the capacitor returns to each rail, so the supply ramp carries ctrl to
* about half of vdd, near its final level, rather than leaving it at vss with
* the translator fully on. Both rails are AC ground to the loop.
xrz ctrl cz vss rppd w=1u l=8u                           ; 2.2k, zero at 16 MHz for the VGA loop's margin
xccd cz vdd cap_cmim w=39u l=39u                         ; 2.28 pF at the kit's 1.5 fF/um2
xccs cz vss cap_cmim w=39u l=39u                         ; 2.28 pF, 4.56 pF in all
.ends
