* StrongARM comparator with NAND SR latch for the tulvga offset search
.subckt strongarm_comparator inp inn clk en dec vdd vss

* eval = NOR(clk, NOT en)
xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xnor_na evaln clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xnor_nb evaln enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xnor_pa norstack clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xnor_pb evaln enb norstack vdd sg13_lv_pmos w=2u l=0.13u

* eval buffer
xevb_n evalb evaln vss vss sg13_lv_nmos w=0.5u l=0.13u
xevb_p evalb evaln vdd vdd sg13_lv_pmos w=1u l=0.13u
xev_n eval evalb vss vss sg13_lv_nmos w=1u l=0.13u
xev_p eval evalb vdd vdd sg13_lv_pmos w=2u l=0.13u
cwire_eval eval vss 5f

* input pair and tail
xin_p xn inp tail vss sg13_lv_nmos w=2.5u l=2.5u ng=1 ; 1.8 mV pair sigma, 10 fF gate when idle
xin_n xp inn tail vss sg13_lv_nmos w=2.5u l=2.5u ng=1 ; 1.8 mV pair sigma, 10 fF gate when idle
xtail tail eval vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; fast start, no headroom needed

* cross-coupled inverters
xlat_nn outn outp xn vss sg13_lv_nmos w=2u l=0.5u ng=1 ; long L for matching
xlat_np outp outn xp vss sg13_lv_nmos w=2u l=0.5u ng=1 ; long L for matching
xlat_pn outn outp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; long L for matching
xlat_pp outp outn vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; long L for matching
cwire_outn outn vss 2f
cwire_outp outp vss 2f

* precharge
xpre_on outn eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_op outp eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_xn xn eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_xp xp eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* The tail node is precharged as well. With the pair's sources at vdd the input
* gates stay depleted while idle, which keeps the load on the VGA near 10 fF.
xpre_tail tail eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output buffers
* Two inverters a side keep the SR latch off the latch outputs. Driven directly,
* the NAND input load depends on the held state and showed as hysteresis above 1 mV.
xbn1_n setp outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xbn1_p setp outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2_n setb setp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbn2_p setb setp vdd vdd sg13_lv_pmos w=1u l=0.13u
xbp1_n resetp outp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1_p resetp outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xbp2_n resetb resetp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2_p resetb resetp vdd vdd sg13_lv_pmos w=1u l=0.13u

* SR latch
xq_na q setb qstack vss sg13_lv_nmos w=0.5u l=0.13u
xq_nb qstack qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xq_pa q setb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xq_pb q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xqb_na qb resetb qbstack vss sg13_lv_nmos w=0.5u l=0.13u
xqb_nb qbstack q vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb_pa qb resetb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xqb_pb qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output driver
xdec_n dec qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xdec_p dec qb vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends strongarm_comparator
